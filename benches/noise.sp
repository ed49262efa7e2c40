SUMTRA VREF noise from 0.1 to 10 Hz
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd} ac 1
vshdn SHDN 0 0

.control
op
let vref_op = v(vref)
let window = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if window
  noise v(vref) vdd dec 20 0.1 10 1
  setplot noise2
  let vn_uv = onoise_total * 1e6
  echo "vn_uv = $&vn_uv"
else
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc
.end
