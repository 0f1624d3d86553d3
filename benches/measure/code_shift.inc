* Code shift after a supply step

* codes before the step and after it
* The step lands inside the second conversion, which counts as the first of
* the three after it because its late decisions see the edge itself.
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
meas tran code_before find code at=14u
meas tran code_after1 find code at=24u
meas tran code_after2 find code at=34u
meas tran code_after3 find code at=44u
meas tran done_last when v(done)=0.5 rise=4

* supply levels
meas tran supply_before find v(supply) at=14u
meas tran supply_after find v(supply) at=44u

* refer the sensor and taps to the macro's VSS
let sensor = v(xdut.vbe) - v(vss_pin)
let top_tap = v(xdut.xdac.tap0) - v(vss_pin)
let bottom_tap = v(xdut.xdac.tap256) - v(vss_pin)

* sensor and window in the first and last conversions
meas tran vbe_before avg sensor from=4.5u to=13.5u
meas tran vbe_after avg sensor from=34.5u to=43.5u
meas tran top_before avg top_tap from=4.5u to=13.5u
meas tran top_after avg top_tap from=34.5u to=43.5u
meas tran bottom_before avg bottom_tap from=4.5u to=13.5u
meas tran bottom_after avg bottom_tap from=34.5u to=43.5u

* ideal codes, unclipped
let ideal_before = 256 * (top_before - vbe_before) / (top_before - bottom_before)
let ideal_after = 256 * (top_after - vbe_after) / (top_after - bottom_after)

* largest shift from the settled code
let shift = abs(code_after1 - code_before)
if abs(code_after2 - code_before) > shift
  let shift = abs(code_after2 - code_before)
end
if abs(code_after3 - code_before) > shift
  let shift = abs(code_after3 - code_before)
end
let vbe_shift = (vbe_after - vbe_before) * 1e3
echo "supply_before_v = $&supply_before"
echo "supply_after_v = $&supply_after"
echo "code_before = $&code_before"
echo "ideal_before = $&ideal_before"
echo "code_after1 = $&code_after1"
echo "code_after2 = $&code_after2"
echo "code_after3 = $&code_after3"
echo "ideal_after = $&ideal_after"
echo "vbe_shift_mv = $&vbe_shift"
echo "code_shift_lsb = $&shift"
