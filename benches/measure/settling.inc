* DAC settling

* final values, and the taps they must reach
meas tran final_64 avg v(vdac) from=1.95u to=2u
meas tran final_128 avg v(vdac) from=3.95u to=4u
meas tran final_192 avg v(vdac) from=4.95u to=5u
meas tran tap_64 avg v(xdac.tap64) from=1.95u to=2u
meas tran tap_128 avg v(xdac.tap128) from=3.95u to=4u
meas tran tap_192 avg v(xdac.tap192) from=4.95u to=5u
meas tran follow avg v(vtop) from=0.9u to=1u
meas tran reference avg v(vref) from=0.9u to=1u

* last exit from a quarter LSB after each step
let error_64 = abs(v(vdac) - final_64)
let error_128 = abs(v(vdac) - final_128)
let error_192 = abs(v(vdac) - final_192)
meas tran leave_64 when error_64=0.44m cross=last from=1u to=2u
meas tran leave_128 when error_128=0.44m cross=last from=3u to=4u
meas tran leave_192 when error_192=0.44m cross=last from=4u to=5u
let settle_64 = (leave_64 - 1u) * 1e9
let settle_128 = (leave_128 - 3u) * 1e9
let settle_192 = (leave_192 - 4u) * 1e9

* worst step
let settle = max(settle_64, max(settle_128, settle_192))

* A vdac that misses its tap, or a dead bias, counts as never settled.
let miss_64 = abs(final_64 - tap_64) * 1e3
let miss_128 = abs(final_128 - tap_128) * 1e3
let miss_192 = abs(final_192 - tap_192) * 1e3
let miss = max(miss_64, max(miss_128, miss_192))
let follow_mv = abs(follow - reference) * 1e3
if miss gt 0.44
  let settle = 1000
end
if follow_mv gt 5
  let settle = 1000
end

echo "settle_128_64_ns = $&settle_64"
echo "settle_255_128_ns = $&settle_128"
echo "settle_128_192_ns = $&settle_192"
echo "tap_miss_mv = $&miss"
echo "follow_error_mv = $&follow_mv"
echo "settle_ns = $&settle"
