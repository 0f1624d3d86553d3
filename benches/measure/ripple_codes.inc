* Codes under supply ripple

* read the code after each conversion
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
meas tran code_clean find code at=14u
meas tran code_ripple1 find code at=24u
meas tran code_ripple2 find code at=34u
meas tran done_last when v(done)=0.5 rise=3

* find the clean conversion's ideal code, referred to the macro's VSS
let sensor = v(xdut.vbe) - v(vss_pin)
let top_tap = v(xdut.xdac.tap0) - v(vss_pin)
let bottom_tap = v(xdut.xdac.tap256) - v(vss_pin)
meas tran v_top_tap avg top_tap from=4.5u to=12.5u
meas tran v_bottom_tap avg bottom_tap from=4.5u to=12.5u
meas tran vbe_clean avg sensor from=4.5u to=12.5u
let lsb = (v_top_tap - v_bottom_tap) / 256
let ideal_code = (v_top_tap - vbe_clean) / lsb

* take the larger shift of the two ripple conversions
let shift = abs(code_ripple1 - code_clean)
if abs(code_ripple2 - code_clean) > shift
  let shift = abs(code_ripple2 - code_clean)
end
let done_last_us = done_last * 1e6
echo "code_clean = $&code_clean"
echo "code_ripple1 = $&code_ripple1"
echo "code_ripple2 = $&code_ripple2"
echo "ideal_code = $&ideal_code"
echo "done_last_us = $&done_last_us"
echo "code_shift_lsb = $&shift"
