DAC settling on a synthetic vdac

* vdac
Vtop vtop 0 0.9
Vref vref 0 0.9
Xdac tap_levels

.subckt tap_levels
Vtap64 tap64 0 0.7383
Vtap128 tap128 0 0.6258
Vtap192 tap192 0 0.5133
.ends

.control
set num_threads=1
tran 1n 5u 0 1n
.include $ROOT/benches/measure/settling.inc
.endc
.end
