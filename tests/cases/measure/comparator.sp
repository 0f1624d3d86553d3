Comparator delay and recovery on a synthetic output

* comp

.control
set num_threads=1
set half_level = HALF
tran 1n 7u 0 1n
.include $ROOT/benches/measure/delay.inc
.include $ROOT/benches/measure/recovery.inc
print delay_ns recovery_ns
.endc
.end
