* DC SUPPLY REJECTION
* Shared by the reference's deck and the macro's, which differ in where sumtra comes from.
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

.control
op
let vref_op = v(vref)
let window = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if window
  dc vdd 3.0 3.6 0.3
  let low = v(vref)[0]
  let high = v(vref)[2]
  let dc_db = 20 * log10(0.6 / abs(high - low))
  echo "dc_db = $&dc_db"
else
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc
