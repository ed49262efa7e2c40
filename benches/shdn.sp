SUMTRA supply current with SHDN high
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHUTDOWN 0 pwl(0 0 20u 0 20.01u {vdd})
rshdn SHUTDOWN SHDN 1k

.option method=gear reltol=1e-4
.control
op
let vref_op = v(vref)
let window = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if window
  tran 200n 300u
  meas tran supply avg i(vdd) from=200u to=300u
  meas tran vref_off avg v(vref) from=200u to=300u
  let idd_na = -supply * 1e9
  echo "vref_off_v = $&vref_off"
  echo "idd_na = $&idd_na"
else
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc
.end
