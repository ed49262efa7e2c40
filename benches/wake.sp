SUMTRA wake from shutdown
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHUTDOWN 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
rshdn SHUTDOWN SHDN 1k

* The step is held at 0.1 us, because the npn card stalls with "timestep too
* small" a few microseconds after release when the solver steps longer.
.option method=gear reltol=1e-4
* KLU, because at ff_hot and 3.6 V SPARSE found no operating point in shutdown
* on the extracted core (a NaN in the npn card's self-heating limit), and the
* transient op that followed stopped.
.option klu
.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.xopen.xcore.e2)
tran 0.1u 1.6m 0 0.1u
let final = v(vref)[length(v(vref)) - 1]
let outside = abs(v(vref) - final) gt (5e-3 * final)
let settle_ms = (vecmax(time * outside) - 100u) * 1e3
let vce_q1 = vecmax(v(xdut.a))
let vce_q2 = vecmax(v(xdut.b) - v(xdut.xopen.xcore.e2))
let vce_max = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
echo "vref_v = $&final"
echo "settle_ms = $&settle_ms"
echo "vce_max_v = $&vce_max"
.endc
.end
