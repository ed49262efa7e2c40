* SUPPLY CURRENT
* Shared by the reference's deck and the macro's, which differ in where sumtra comes from.
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

.option method=gear reltol=1e-4
.control
op
let vref_op = v(vref)
let window = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if window
  tran 100n 50u
  meas tran supply avg i(vdd) from=10u to=50u
  let total_ua = -supply * 1e6
  echo "total_ua = $&total_ua"
else
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc
