SUMTRA start-up on a supply ramp from 0 V
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

.param ramp=1m
.csparam ramp={ramp}
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vshdn SHDN 0 0

* The largest step is a ten-thousandth of the ramp, kept within 0.1 to 1 us.
* With larger steps the npn card stopped the solver with "timestep too small"
* as the core woke (1 us on a 1 ms ramp at ss_cold and 3.6 V, 10 us on a
* 100 ms ramp at tt and 3.0 V). Gear integration stopped the same way at
* 8 us on the 10 us ramp to 3.6 V at tt, on a Q2 unit whose self-heating the
* extraction keeps on, so the trapezoidal rule is used.
.option method=trap reltol=1e-4
.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.xopen.xcore.e2)
let stop = ramp + 2m
let step = ramp / 10000
if step gt 1u
  let step = 1u
end
if step lt 0.1u
  let step = 0.1u
end
tran $&step $&stop 0 $&step
let final = v(vref)[length(v(vref)) - 1]
let outside = abs(v(vref) - final) gt (5e-3 * final)
let settle_ms = vecmax(time * outside) * 1e3
let late = vecmax(time * outside) - ramp
if late lt 0
  let late = 0
end
let late_ms = late * 1e3
let vce_q1 = vecmax(v(xdut.a))
let vce_q2 = vecmax(v(xdut.b) - v(xdut.xopen.xcore.e2))
let vce_max = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
let vref_peak = vecmax(v(vref))
echo "vref_v = $&final"
echo "settle_ms = $&settle_ms"
echo "late_ms = $&late_ms"
echo "vce_max_v = $&vce_max"
echo "vref_peak_v = $&vref_peak"
.endc
.end
