Comparator delay and overload recovery
.include $ROOT/spice/select_drivers.spice

* The input steps come from Vstep in series with the string DAC's output, so that
* inp sees the real tap Thevenin resistance, tree gates and tree capacitance.
*
* inn comes from the vbe_sensor where a bench current within -50% to +100% of the
* sensor's own current reaches the wanted level, which keeps its source resistance
* within a factor of two of the real one. Elsewhere inn is driven through a kit
* resistor equal to the sensor's own small-signal output resistance at the
* corner's temperature, measured in the same run. The row's levels of 0.40 V and
* 0.85 V lie more than 60 mV from VBE at both ends of the range, so they take the
* resistor.

.param inn_drive=0 resistor_length=20

* supply and bias
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Xbias VDD VSS pbias pcasc nbias pbias_comp ptat_bias

* reference and string
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 1k
Cref_pin vref VSS 0.5p
Xbuffer VDD VSS nbias vref vtop ref_buffer
Xdac VDD VSS vtop sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdac string_dac
Xselect VDD VSS trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 select_drivers

* trial code of the tap nearest the common mode
.param code={min(255, max(0, floor((0.8508 - vcm) / 1.7578e-3 + 0.5)))}
Vtrial0 trial0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrial1 trial1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrial2 trial2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrial3 trial3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrial4 trial4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vtrial5 trial5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vtrial6 trial6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
Vtrial7 trial7 0 {vdd * floor(code / 128)}

* step source in series with the DAC output
Vstep inp vdac dc 0

* sensor and its bench current
Xsensor VDD VSS pbias pcasc vbe vbe_sensor
Isense 0 vbe dc 0

* level for inn, and two kit resistors that calibrate the sheet
Vdrive drive 0 {vcm}
Vshort_probe short_probe 0 0.1
Xshort_probe short_probe VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
Vlong_probe long_probe 0 0.1
Xlong_probe long_probe VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40

* thermal voltage readout for the reach of the bench current
Btemperature temperature 0 V=temper

* inn selector, two kit transmission gates set by inn_drive
* Wide gates keep their resistance near 0.2 kohm, about 1% of the sensor's.
Vsense_on sense_on 0 {vdd * (1 - inn_drive)}
Vsense_off sense_off 0 {vdd * inn_drive}
Xsense_n vbe sense_on inn VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xsense_p vbe sense_off inn VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xsource drive drive_end VSS sky130_fd_pr__res_high_po w=0.35 l={resistor_length}
* the sensor's wire load, on the resistor path alone
Cdrive_wire drive_end VSS 40f
Xdrive_n drive_end sense_off inn VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xdrive_p drive_end sense_on inn VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58

Xdut VDD VSS pbias_comp inp inn comp comparator
Ccomp_load comp VSS 5f

.control
set num_threads=1

* sensor level and output resistance
op
let live = (v(VDD) - v(pbias_comp)) gt 0.3
set live_flag = "$&live"
let level = v(drive)
set wanted = "$&level"
let thermal = 8.617333e-5 * (v(temperature) + 273.15)
let resistance_short = 0.1 / abs(i(vshort_probe))
let resistance_long = 0.1 / abs(i(vlong_probe))
set short_ohm = "$&resistance_short"
set long_ohm = "$&resistance_long"
set thermal_volt = "$&thermal"
alter isense dc = 10n
op
let level_up = v(vbe)
set sensor_up = "$&level_up"
alter isense dc = -10n
op
let sensor_resistance = ($sensor_up - v(vbe)) / 20n
let sensor_current = $thermal_volt / sensor_resistance
let sink_limit = -0.5 * sensor_current
let source_limit = sensor_current
set sensor_ohm = "$&sensor_resistance"
set sink_bound = "$&sink_limit"
set source_bound = "$&source_limit"

* decide how inn is driven
alter isense dc = $sink_bound
op
let level_low = v(vbe)
set sensor_low = "$&level_low"
alter isense dc = $source_bound
op
let reach = ($wanted ge $sensor_low) and ($wanted le v(vbe))
set reach_flag = "$&reach"
destroy all

if $reach_flag
  * bisect the bench current onto the wanted level
  set low = $sink_bound
  set high = $source_bound
  repeat 16
    let middle_value = ($low + $high) / 2
    set middle = "$&middle_value"
    alter isense dc = $middle
    op
    let above = v(vbe) gt $wanted
    if above
      set high = $middle
    else
      set low = $middle
    end
    destroy
  end
  alter isense dc = $middle
  let inn_resistance_kohm = $sensor_ohm / 1000
else
  * switch inn to a kit resistor of the sensor's own resistance
  alter isense dc = 0
  let slope = ($long_ohm - $short_ohm) / 20
  let length = 20 + ($sensor_ohm - $short_ohm) / slope
  set length_um = "$&length"
  alterparam inn_drive = 1
  alterparam resistor_length = $length_um
  reset
  let inn_resistance_kohm = $sensor_ohm / 1000
end
set inn_kohm = "$&inn_resistance_kohm"

* find the trip, inp against inn
op
let live = (v(VDD) - v(pbias_comp)) gt 0.3
let live_both = $live_flag and live
set live_flag = "$&live_both"
let half = v(VDD) / 2
set half_level = "$&half"
let step_low = $wanted - v(vdac) - 25m
let step_high = $wanted - v(vdac) + 25m
set low = "$&step_low"
set high = "$&step_high"
* find the trip
set trip_source = vstep
.include $ROOT/benches/measure/trip_search.inc

* step levels around the trip
let trip = ($low + $high) / 2
let below_small = trip - 0.88m
let above_small = trip + 0.88m
let below_large = trip - 110m
let above_large = trip + 110m
set bs = "$&below_small"
set as = "$&above_small"
set bl = "$&below_large"
set al = "$&above_large"

* small steps at 1 and 2 us, recovery steps at 4 and 6 us, 5 ns edges
alter vstep pwl = [ 0 $bs 1u $bs 1.005u $as 2u $as 2.005u $bs 3u $bs 3.005u $bl 4u $bl 4.005u $as 5u $as 5.005u $al 6u $al 6.005u $bs 7u $bs ]
save v(comp) v(VDD)
tran 5n 7u

* delay and recovery
.include $ROOT/benches/measure/delay.inc
.include $ROOT/benches/measure/recovery.inc
let inn_resistance_kohm = $inn_kohm
let inn_from_sensor = $reach_flag
if $usable_flag
  print delay_ns recovery_ns inn_resistance_kohm inn_from_sensor
else
  echo "Error: bias dead or trip outside 25 mV of the common mode"
end
.endc
.end
