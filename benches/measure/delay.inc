* Comparator delay

* times from the middle of each small edge to mid-supply
* The caller steps inp from 0.88 mV below the trip to 0.88 mV above at 1 us
* and back at 2 us, with 5 ns edges, and sets half_level.
meas tran small_rise when v(comp)=$half_level rise=1 td=1u
meas tran small_fall when v(comp)=$half_level fall=1 td=2u
let delay_ns = (max(small_rise - 1.0025u, small_fall - 2.0025u)) * 1e9
