SUMTRA supply rejection against frequency
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 dc {vdd} ac 1
vshdn SHDN 0 0

.control
op
let vref_op = v(vref)
let window = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if window
  ac dec 20 1 10meg
  let vref_vdd_db = db(v(vref) / v(vdd))
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt vref_vdd_db

  * 20 points a decade from 1 Hz puts 1 kHz at index 60 and 100 kHz at 100
  let psrr_1k = -vref_vdd_db[60]
  let psrr_100k = -vref_vdd_db[100]
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_100k_db = $&psrr_100k"
else
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc
.end
