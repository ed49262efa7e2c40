SUMTRA VREF and trim range with the drawn core
.include build/xschem/startup.spice
.include build/xschem/erramp.spice
.include build/xschem/buffer.spice
.include build/xschem/ptrt.spice
.include spice/sumtra.spice
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

.control
set num_threads=1

* CODES 16, 0 AND 31
* Each op starts a new plot, so the values are kept as variables.
op
let value = v(vref)
set vref16 = $&value
alterparam code = 0
reset
op
let value = v(vref)
set vref0 = $&value
alterparam code = 31
reset
op
let value = v(vref)
set vref31 = $&value

* A dead or stuck reference prints no trim figure.
echo "vref_v = $vref16"
if $vref16 > 1.1808 and $vref16 < 1.2192
  let low = 100 * ($vref0 / $vref16 - 1)
  let high = 100 * ($vref31 / $vref16 - 1)
  echo "code0_pct = $&low"
  echo "code31_pct = $&high"
end
.endc
.end
