SUMTRA start-up on a supply ramp from 0 V
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

.param ramp=1m
.csparam ramp={ramp}
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vshdn SHDN 0 0

* Every source is zero at t = 0, so the all-zero state is the operating point
* and the run starts from it (uic). Solving it instead seeds each npn junction
* at its critical voltage, and from that start the 10 us ramp to 3.0 V at tt
* and the 100 ms ramp to 3.0 V at ff_hot stopped with "timestep too small" on
* Q2 unit X328, whose self-heating the extraction keeps on.
* The step follows the waveform (trtol=1) up to 1 us. With 3 us and more, the
* self-heating node of an extracted npn unit read NaN where the start-up
* releases on a slow ramp (VDD 1.47 V at tt), and the run stopped there.
.option method=trap reltol=1e-4 trtol=1
.control
save v(vref) v(xdut.a) v(xdut.b) v(xdut.xopen.xcore.e2)
let stop = ramp + 2m
tran 1u $&stop 0 1u uic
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
