SUMTRA buffer gain VREF / VTAP at the operating point, drawn buffer, trim code 16
* The other blocks come from their schematics. The divider sets the gain
* to 1 + 3/20, so a slip in its layout shows here first.
.include build/xschem/startup.spice
.include build/xschem/core.spice
.include build/xschem/erramp.spice
.include build/xschem/ptrt.spice
.include spice/sumtra.spice
.include benches/pins.spice

xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 B B A A FB FB SENSE SENSE PG PG sumtra_open
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

.control
set num_threads=1
op
let vref = v(vref)
let vtap = v(xdut.vtap)
let gain = vref / vtap
let gain_error = 100 * (gain / 1.15 - 1)
echo "vref_v = $&vref"
echo "vtap_v = $&vtap"
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error"
.endc
.end
