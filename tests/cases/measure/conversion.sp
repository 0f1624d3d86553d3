Conversion figures on synthetic codes and sensor

* supply and ground
* The macro's VSS sits 5 mV above ground, so a figure that is not referred to
* it is off by 5 mV.
Vsupply supply 0 1.8
Vanalog supply vdd 0
Rdd vdd vss_pin 18k
Vdriver supply vddd 0
Rddd vddd vss_pin 36k
Vground vss_pin 0 5m
Vdone done 0 PWL(0 0 13.9u 0 13.901u 1 14.9u 1 14.901u 0)
Xdut vss_pin monitor

* codes

.subckt monitor vss
* vbe
Xdac vss window
.ends

.subckt window vss
* taps
.ends

.control
set num_threads=1
save vanalog#branch vdriver#branch vss_pin xdut.vbe xdut.xdac.tap0 xdut.xdac.tap256
+ code0 code1 code2 code3 code4 code5 code6 code7 done
tran 1n 24.5u 0 1n
.include $ROOT/benches/measure/conversion.inc
.endc
.end
