String INL over the window taps

* supply and string top
Vdd vdd 0 {vdd}
Vtop_source vtop_source 0 {vref}
Rtop_source vtop_source vtop 1k

* string, tree parked at code 0
Xdac vdd 0 vtop 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdac string_dac

.control
set num_threads=1
op

.include $ROOT/benches/measure/inl.inc
.endc
.end
