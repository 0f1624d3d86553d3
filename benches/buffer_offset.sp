Reference buffer offset on its own bias and load
.include $ROOT/spice/select_drivers.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 1k

* bias
Xbias vdd 0 pbias pcasc nbias pbias_comp ptat_bias

* buffer and its load
Xbuffer vdd 0 nbias vref vtop ref_buffer
Xdac vdd 0 vtop sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdac string_dac
Xcomp vdd 0 pbias_comp vdac vbe comp comparator

* trial code 128, held
Vtrial_high trial_high 0 {vdd}
Rt7 trial_high trial7 100
Rt6 0 trial6 100
Rt5 0 trial5 100
Rt4 0 trial4 100
Rt3 0 trial3 100
Rt2 0 trial2 100
Rt1 0 trial1 100
Rt0 0 trial0 100
Xselect vdd 0 trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 select_drivers

* sensor stand-in at mid-window
Vvbe_source vbe_source 0 0.63
Rvbe_source vbe_source vbe 20k

.control
set num_threads=1
save vdd vtop vref nbias xbias.degen xbuffer.tail

* operating point
op
let offset_mv = (v(vtop) - v(vref)) * 1e3
let core_mv = v(xbias.degen) * 1e3
let tail_mv = (v(vdd) - v(xbuffer.tail)) * 1e3
echo "core_mv = $&core_mv"
echo "tail_mv = $&tail_mv"

* A dead bias leaves the buffer without its tail current, so the offset is
* forced far outside any bound then.
if core_mv < 20
  echo "Error: bias is not live"
  let offset_mv = 1000
end
if abs(offset_mv) > 100
  echo "Error: buffer does not follow vref"
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
.endc
.end
