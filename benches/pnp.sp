VBE against the window at both temperature ends

* supply ramp to the corner's supply
Vramp ramp 0 PWL(0 0 10u {vdd})
Rramp ramp vdd 10

* bias and sensor
Xbias vdd 0 pbias pcasc nbias pbias_comp ptat_bias
Xsensor vdd 0 pbias pcasc vbe vbe_sensor

* bias wiring, estimated
Cw_pbias pbias 0 80f
Cw_pbias_comp pbias_comp 0 40f
Cw_pcasc pcasc 0 40f
Cw_nbias nbias 0 80f

* window taps 20 and 235 from the reference, a pure resistor ratio
.csparam tap_20 = {vref*(484-20)/512}
.csparam tap_235 = {vref*(484-235)/512}

.control
set num_threads=1
save v(vbe) v(xbias.degen)

* cold end
option temp=-40
tran 20n 30u 0 20n
meas tran vbe_cold avg v(vbe) from=25u to=30u
meas tran core_cold avg v(xbias.degen) from=25u to=30u
set vbe_cold = "$&vbe_cold"
set core_cold = "$&core_cold"

* hot end
option temp=125
tran 20n 30u 0 20n
meas tran vbe_hot avg v(vbe) from=25u to=30u
meas tran core_hot avg v(xbias.degen) from=25u to=30u
set vbe_hot = "$&vbe_hot"
set core_hot = "$&core_hot"

* margins and slope
let vbe_cold_mv = $vbe_cold*1e3
let vbe_hot_mv = $vbe_hot*1e3
let cold_margin_mv = (tap_20 - $vbe_cold)*1e3
let hot_margin_mv = ($vbe_hot - tap_235)*1e3
let slope_mv_per_k = (vbe_hot_mv - vbe_cold_mv)/165

* A dead bias leaves VBE low, which would pass the cold row, so both margins fail then.
if $core_cold < 0.02
  echo "bias is not live at -40 C"
  let cold_margin_mv = -1000
  let hot_margin_mv = -1000
end
if $core_hot < 0.02
  echo "bias is not live at 125 C"
  let cold_margin_mv = -1000
  let hot_margin_mv = -1000
end

echo "vbe_cold_mv = $&vbe_cold_mv"
echo "vbe_hot_mv = $&vbe_hot_mv"
echo "cold_margin_mv = $&cold_margin_mv"
echo "hot_margin_mv = $&hot_margin_mv"
echo "slope_mv_per_k = $&slope_mv_per_k"
.endc
.end
