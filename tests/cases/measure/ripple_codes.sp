Codes under ripple on synthetic codes

Vground vss_pin 0 5m
Xdut vss_pin monitor
Vdone done 0 PWL(0 0 13.9u 0 13.901u 1 14.4u 1 14.401u 0 23.9u 0 23.901u 1 24.4u 1 24.401u 0
+ 33.9u 0 33.901u 1 34.4u 1 34.401u 0)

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
save vss_pin xdut.vbe xdut.xdac.tap0 xdut.xdac.tap256
+ code0 code1 code2 code3 code4 code5 code6 code7 done
tran 5n 34.5u 0 5n
.include $ROOT/benches/measure/ripple_codes.inc
.endc
.end
