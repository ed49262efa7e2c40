SUMTRA start-up on a 1 ms supply ramp to 3.0 V
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

* make curves sets vdd to 3.0 V at every corner, as the startup_level row does.
.param ramp=1m
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vshdn SHDN 0 0

* Same step and integration as benches/startup.sp on a 1 ms ramp, where
* longer steps stopped the npn card with "timestep too small".
.option method=trap reltol=1e-4
.control
save v(vref) v(vdd)
tran 0.1u 3m 0 0.1u
let vdd_v = v(vdd)
let vref_v = v(vref)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd_v vref_v

let final = vref_v[length(vref_v) - 1]
let outside = abs(vref_v - final) gt (5e-3 * final)
let settle_ms = vecmax(time * outside) * 1e3
echo "vref_v = $&final"
echo "settle_ms = $&settle_ms"
.endc
.end
