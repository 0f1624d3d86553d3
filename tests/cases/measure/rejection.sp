Supply rejection on synthetic transfers

Vsource in 0 dc 0 ac 1
Rload in 0 1k

.control
set num_threads=1
ac dec 20 10k 30meg
let freq_hz = real(frequency)
let ratio = 0 * freq_hz
* transfers
let input_gain = 100 / (1 + j(freq_hz / 3e6))
let supply_gain = ratio * input_gain
let ground_gain = GROUND * supply_gain
.include $ROOT/benches/measure/rejection.inc
.endc
.end
