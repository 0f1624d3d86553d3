* Comparator trip search

* The caller sets trip_source, low, high, half_level and live_flag, and reads
* low, high and usable_flag back. trip_steps, if the caller sets it, replaces
* the 15 bisection steps.

* check that the bracket holds the trip
alter $trip_source dc = $low
op
let low_state = v(comp) gt $half_level
set low_flag = "$&low_state"
alter $trip_source dc = $high
op
let high_state = v(comp) gt $half_level
set high_flag = "$&high_state"
let usable = $live_flag and $high_flag and not $low_flag
set usable_flag = "$&usable"

* bisect the bracket
* A DC sweep is avoided because every point of it restarts with gmin stepping
* under the sign-off's compatibility mode, which made a run take 40 s.
if $?trip_steps
  set bisection_steps = $trip_steps
else
  set bisection_steps = 15
end
repeat $bisection_steps
  let middle_value = ($low + $high) / 2
  set middle = "$&middle_value"
  alter $trip_source dc = $middle
  op
  let above = v(comp) gt $half_level
  if above
    set high = $middle
  else
    set low = $middle
  end
  destroy
end
