SUMTRA VREF settling after a discharged 5 pF is switched on
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

* SAMPLING LOAD
* The bleed resistor holds the sampling capacitor discharged until the switch closes.
vclock CLOCK 0 pulse(0 {vdd} 10u 1n 1n 1 2)
rclock CLOCK GATE 200
xswitch VREF GATE SAMPLE 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
csample SAMPLE 0 5p
rbleed SAMPLE 0 1g

.option method=gear reltol=1e-4 klu
.control
op
let vref_op = v(vref)
let window = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if window
  tran 2n 20u
  let final = v(vref)[length(v(vref)) - 1]
  let outside = abs(v(vref) - final) gt (1e-3 * final)
  let last = vecmax(time * outside)
  let t_us = (last - 10u) * 1e6
  let dip_mv = 1e3 * (final - vecmin(v(vref)))
  echo "dip_mv = $&dip_mv"
  echo "t_us = $&t_us"
else
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc
.end
