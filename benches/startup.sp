SUMTRA start-up on a 1 ms supply ramp
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 pwl(0 0 1m {vdd})
vshdn SHDN 0 0

.option method=gear reltol=1e-4
.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.xopen.xcore.e2)
tran 1u 3m
let final = v(vref)[length(v(vref)) - 1]
let outside = abs(v(vref) - final) gt (5e-3 * final)
let settle_ms = vecmax(time * outside) * 1e3
let vce_q1 = vecmax(v(xdut.a))
let vce_q2 = vecmax(v(xdut.b) - v(xdut.xopen.xcore.e2))
let vce_max = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
echo "vref_v = $&final"
echo "settle_ms = $&settle_ms"
echo "vce_max_v = $&vce_max"
.endc
.end
