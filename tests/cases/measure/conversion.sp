Conversion figures on synthetic codes and sensor

Vdd vdd 0 1.8
Rdd vdd 0 18k
Vddd vddd 0 1.8
Rddd vddd 0 36k
Vdone done 0 PWL(0 0 13.9u 0 13.901u 1 14.9u 1 14.901u 0)
Xdut monitor

* codes

.subckt monitor
* vbe
Xdac window
.ends

.subckt window
Vtap0 tap0 0 0.8508
Vtap256 tap256 0 0.4008
.ends

.control
set num_threads=1
save vdd#branch vddd#branch xdut.vbe xdut.xdac.tap0 xdut.xdac.tap256
+ code0 code1 code2 code3 code4 code5 code6 code7 done
tran 1n 24.5u 0 1n
.include $ROOT/benches/measure/conversion.inc
.endc
.end
