Comparator input-referred offset

* supply and bias
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Xbias VDD VSS pbias pcasc nbias pbias_comp ptat_bias

* inputs at the common mode
Vinn inn 0 {vcm}
Vinp inp 0 {vcm}

Xdut VDD VSS pbias_comp inp inn comp comparator
* the SAR input and about 20 um of wire
Ccomp_load comp VSS 5f

.control
set num_threads=1

* read the operating point
op
let live = (v(VDD) - v(pbias_comp)) gt 0.3
let half = v(VDD) / 2
let bracket_low = v(inn) - 25m
let bracket_high = v(inn) + 25m
set live_flag = "$&live"
set half_level = "$&half"
set center = "$&v(inn)"
set low = "$&bracket_low"
set high = "$&bracket_high"

* check that the bias is live and the bracket holds the trip
alter vinp dc = $low
op
let low_state = v(comp) gt $half_level
set low_flag = "$&low_state"
alter vinp dc = $high
op
let high_state = v(comp) gt $half_level
set high_flag = "$&high_state"
let usable = $live_flag and $high_flag and not $low_flag
set usable_flag = "$&usable"

* bisect to 1.5 uV
* A DC sweep is avoided because every point of it restarts with gmin stepping
* under the sign-off's compatibility mode, which made a run take 40 s.
repeat 15
  let middle_value = ($low + $high) / 2
  set middle = "$&middle_value"
  alter vinp dc = $middle
  op
  let above = v(comp) gt $half_level
  if above
    set high = $middle
  else
    set low = $middle
  end
  destroy
end

* input-referred offset, inp minus inn at the trip
if $usable_flag
  let offset_mv = (($low + $high) / 2 - $center) * 1000
  print offset_mv
else
  echo "Error: bias dead or trip outside 25 mV of the common mode"
end
.endc
.end
