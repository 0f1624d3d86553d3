* Comparator overload recovery

* times from the middle of each recovery edge to mid-supply
* The caller holds inp 110 mV below the trip from 3 us and steps it 0.88 mV
* above at 4 us, then 110 mV above from 5 us and 0.88 mV below at 6 us.
meas tran recover_rise when v(comp)=$half_level rise=1 td=4u
meas tran recover_fall when v(comp)=$half_level fall=1 td=6u
let recovery_ns = (max(recover_rise - 4.0025u, recover_fall - 6.0025u)) * 1e9
