* Code shift after a supply step

* code before the step and after it
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
meas tran code_before find code at=14u
meas tran code_after1 find code at=24u
meas tran code_after2 find code at=34u
meas tran code_after3 find code at=44u
meas tran done_last when v(done)=0.5 rise=4

* sensor shift
meas tran vbe_before avg v(xdut.vbe) from=4.5u to=13.5u
meas tran vbe_after avg v(xdut.vbe) from=34.5u to=43.5u

* largest shift from the settled code
let shift = abs(code_after1 - code_before)
if abs(code_after2 - code_before) > shift
  let shift = abs(code_after2 - code_before)
end
if abs(code_after3 - code_before) > shift
  let shift = abs(code_after3 - code_before)
end
let vbe_shift = (vbe_after - vbe_before) * 1e3
echo "code_before = $&code_before"
echo "code_after1 = $&code_after1"
echo "code_after2 = $&code_after2"
echo "code_after3 = $&code_after3"
echo "vbe_shift_mv = $&vbe_shift"
echo "code_shift_lsb = $&shift"
