Ullage thermal monitor, two conversions
.include $ROOT/spice/thermal_monitor.spice

* supplies, reference and clock
* Reset holds the logic for the first 4.5 us, the settling period of the bias
* and buffer after the operating point.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 1k
Cref_pin vref 0 0.5p
Vclk_source clk_source 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk_source clk_source clk 50
Crst_source rst_n 0 1p
Vrst_source rst_source 0 PWL(0 0 4.2u 0 4.21u {vdd})
Rrst_source rst_source rst_n 50

* converter
Xdut vdd vddd 0 vref trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 comp
+ thermal_monitor
Ccomp_load comp 0 5f

* SAR logic
.param logic_high={vdd}
.include $ROOT/benches/sar_logic.inc

.control
set num_threads=1
save vdd#branch vddd#branch xdut.vbe xdut.xdac.tap0 xdut.xdac.tap256
+ code0 code1 code2 code3 code4 code5 code6 code7 done
tran 5n 24.5u 0 20n

.include $ROOT/benches/measure/conversion.inc
.endc
.end
