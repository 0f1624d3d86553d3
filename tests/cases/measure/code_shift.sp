Code shift on synthetic codes

Vground vss_pin 0 5m
Vsupply supply 0 PWL(0 1.89 20u 1.89 21u 1.71)
Xdut vss_pin monitor
Vdone done 0 PWL(0 0 13.9u 0 13.901u 1 14.9u 1 14.901u 0 23.9u 0 23.901u 1 24.9u 1 24.901u 0
+ 33.9u 0 33.901u 1 34.9u 1 34.901u 0 43.9u 0 43.901u 1 44.4u 1 44.401u 0)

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
save supply vss_pin xdut.vbe xdut.xdac.tap0 xdut.xdac.tap256
+ code0 code1 code2 code3 code4 code5 code6 code7 done
tran 5n 44.5u 0 5n
.include $ROOT/benches/measure/code_shift.inc
.endc
.end
