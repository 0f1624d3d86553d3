* End-fit INL of the window taps

* end-fit line through taps 0 and 256
let top = v(xdac.tap0)
let bottom = v(xdac.tap256)
let lsb = (top - bottom) / 256

* worst deviation of the taps between
let worst = 0
let worst_tap = 0
let k = 1
while k le 255
  let deviation = abs((top - v(xdac.tap$&k)) / lsb - k)
  if deviation gt worst
    let worst = deviation
    let worst_tap = k
  end
  let k = k + 1
end

let lsb_mv = lsb * 1e3
echo "lsb_mv = $&lsb_mv"
echo "worst_tap = $&worst_tap"
echo "inl_lsb = $&worst"
