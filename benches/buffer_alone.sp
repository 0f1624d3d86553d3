Reference buffer loop gain on a bench bias
* The drawn buffer's own configuration simulates no other block, so its bias
* leg and load are copied here. nbias comes from five diode-connected units at
* 5 uA, as in ptat_bias. The string is a ladder of 16 sections holding its
* 72 kohm and about 6 pF, and the tree and comparator are left out.

* supply, reference and bias
Vdd vdd 0 {vdd}
Vref_source vref_source 0 dc {vref} ac 1
Rref_source vref_source vref 1k
Cref_pin vref 0 0.5p
Ibias vdd nbias 5u
Xdiode1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdiode2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdiode3 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdiode4 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdiode5 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Cw_nbias nbias 0 80f

* buffer and its load
Xbuffer vdd 0 nbias vref vtop ref_buffer
Cw_vtop vtop 0 60f
Rstring1 vtop node1 4.5k
Cstring1 vtop 0 375f
Rstring2 node1 node2 4.5k
Cstring2 node1 0 375f
Rstring3 node2 node3 4.5k
Cstring3 node2 0 375f
Rstring4 node3 node4 4.5k
Cstring4 node3 0 375f
Rstring5 node4 node5 4.5k
Cstring5 node4 0 375f
Rstring6 node5 node6 4.5k
Cstring6 node5 0 375f
Rstring7 node6 node7 4.5k
Cstring7 node6 0 375f
Rstring8 node7 node8 4.5k
Cstring8 node7 0 375f
Rstring9 node8 node9 4.5k
Cstring9 node8 0 375f
Rstring10 node9 node10 4.5k
Cstring10 node9 0 375f
Rstring11 node10 node11 4.5k
Cstring11 node10 0 375f
Rstring12 node11 node12 4.5k
Cstring12 node11 0 375f
Rstring13 node12 node13 4.5k
Cstring13 node12 0 375f
Rstring14 node13 node14 4.5k
Cstring14 node13 0 375f
Rstring15 node14 node15 4.5k
Cstring15 node14 0 375f
Rstring16 node15 0 4.5k
Cstring16 node15 0 375f

.control
set num_threads=1
save vtop vref

* check that the follower found its live state
op
let follow_mv = abs(v(vtop) - v(vref)) * 1e3
let live = follow_mv lt 5
set follow_text = "$&follow_mv"
set live_flag = "$&live"

* The follower closes its loop inside the cell, so the loop is opened at the
* output by algebra, T = H / (1 - H) with H = vtop / vref.
ac dec 50 1k 1g
let closed = v(vtop) / v(vref)
let loop = closed / (1 - closed)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase when loop_mag=1 fall=1

let margin = 180 + phase_at_crossover
if $live_flag = 0
  let margin = 0
end
let ugf = crossover / 1e6
echo "follow_error_mv = $follow_text"
echo "ugf_mhz = $&ugf"
echo "phase_margin_deg = $&margin"
.endc
.end
