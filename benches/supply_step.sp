Ullage thermal monitor, supply step
.include $ROOT/spice/thermal_monitor.spice

* supplies, reference and clock
* One settled conversion at 1.71 V comes first. The supply then rises to
* 1.89 V in 1 us from the first edge of the second conversion, so that the
* step lands on its early decisions, and three conversions follow.
Vdd vdd 0 PWL(0 1.71 14.5u 1.71 15.5u 1.89)
Rdd_share vdd vddd 0.1
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 1k
Cref_pin vref 0 0.5p
Vclk_source clk_source 0 PULSE(0 1.71 0.5u 5n 5n 495n 1u)
Rclk_source clk_source clk 50
Crst_source rst_n 0 1p
Vrst_source rst_source 0 PWL(0 0 4.2u 0 4.21u 1.71)
Rrst_source rst_source rst_n 50

* converter
Xdut vdd vddd 0 vref trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 comp
+ thermal_monitor
Ccomp_load comp 0 5f

* SAR logic
* The logic's outputs stay at the low supply's level, the weaker drive
* into select drivers on 1.89 V.
.param logic_high=1.71
.include $ROOT/benches/sar_logic.inc

.control
set num_threads=1
save xdut.vbe code0 code1 code2 code3 code4 code5 code6 code7 done
tran 5n 44.5u 0 20n

.include $ROOT/benches/measure/code_shift.inc
.endc
.end
