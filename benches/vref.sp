SUMTRA VREF and npn Vce at the operating point, trim code 16
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

.control
op
let vref = v(vref)
let vce_q1 = v(xdut.a)
let vce_q2 = v(xdut.b) - v(xdut.xopen.xcore.e2)
let vce_max = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
echo "vref_v = $&vref"
echo "vce_max_v = $&vce_max"
.endc
.end
