SUMTRA IPTAT and IPTRT with the drawn PTRT cell, both pins held at 1.0 V, codes 16
* signoff/ptrt.toml lists only the PTRT cell, so the other blocks come from
* their schematics here.
.include build/xschem/startup.spice
.include build/xschem/core.spice
.include build/xschem/erramp.spice
.include build/xschem/buffer.spice
.include spice/sumtra.spice
.include benches/fixture.spice

cvref VREF 0 5p
viptat IPTAT 0 1.0
viptrt IPTRT 0 1.0
vdd VDD 0 {vdd}
vshdn SHDN 0 0

.control
set num_threads=1
op
let iptat = i(viptat) * 1e6
let iptrt = i(viptrt) * 1e6
let vref = v(vref)
echo "vref_v = $&vref"
echo "iptat_ua = $&iptat"
echo "iptrt_ua = $&iptrt"
.endc
.end
