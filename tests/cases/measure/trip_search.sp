Trip search on a comparator of known offset

Vsupply VDD 0 1.8
Vinn inn 0 0.6
Vinp inp 0 0.6
Bcomp comp 0 V = 1.8 * (v(inp) - v(inn) > OFFSET)
Rload comp 0 1meg

.control
set num_threads=1

* read the operating point
op
set live_flag = 1
set half_level = 0.9
let bracket_low = v(inn) - 25m
let bracket_high = v(inn) + 25m
set center = "$&v(inn)"
set low = "$&bracket_low"
set high = "$&bracket_high"

* find the trip
set trip_source = vinp
.include $ROOT/benches/measure/trip_search.inc

* offset, inp minus inn at the trip
if $usable_flag
  let offset_mv = (($low + $high) / 2 - $center) * 1000
  print offset_mv
else
  echo "Error: trip outside 25 mV of the common mode"
end
.endc
.end
