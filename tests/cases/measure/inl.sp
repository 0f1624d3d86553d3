End-fit INL on synthetic taps

* taps
Xdac ideal_taps

.control
set num_threads=1
op
.include $ROOT/benches/measure/inl.inc
.endc
.end
