* Supply rejection figures

* The caller leaves supply_gain, ground_gain and input_gain in the current AC
* plot: the inner node per volt of supply, per volt of VSS ripple and per volt
* of the comparator's input.

* refer the transfers to the input
let hertz = real(frequency)
let supply_db = 20 * log10(abs(supply_gain) / abs(input_gain))
let ground_db = 20 * log10(abs(ground_gain) / abs(input_gain))

* find the worst in the band, 10 kHz to 2 MHz
* A sweep that ends off the decade grid has no point at 2 MHz, so the band's
* edge is read by interpolation as well.
let band = (hertz ge 9.99e3) * (hertz le 2.001e6)
let supply_band = supply_db * band - 1000 * (1 - band)
let ground_band = ground_db * band - 1000 * (1 - band)
let worst_db = vecmax(supply_band)
let worst_khz = vecmax(hertz * (supply_band ge worst_db)) / 1e3
let vss_worst_db = vecmax(ground_band)
let vss_worst_khz = vecmax(hertz * (ground_band ge vss_worst_db)) / 1e3
meas ac edge_db find supply_db at=2e6
meas ac vss_edge_db find ground_db at=2e6
if edge_db > worst_db
  let worst_db = edge_db
  let worst_khz = 2000
end
if vss_edge_db > vss_worst_db
  let vss_worst_db = vss_edge_db
  let vss_worst_khz = 2000
end

* read the worst of the whole sweep and the value at 1 MHz
let wide_db = vecmax(supply_db)
let wide_khz = vecmax(hertz * (supply_db ge wide_db)) / 1e3
meas ac at_1mhz_db find supply_db at=1e6

echo "ripple_rejection_db = $&worst_db"
echo "worst_khz = $&worst_khz"
echo "rejection_wide_db = $&wide_db"
echo "wide_worst_khz = $&wide_khz"
echo "rejection_1mhz_db = $&at_1mhz_db"
echo "vss_rejection_db = $&vss_worst_db"
echo "vss_worst_khz = $&vss_worst_khz"
