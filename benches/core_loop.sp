SUMTRA core loop gain with the drawn core, probed in the error amplifier's output wire
* signoff/core.toml lists only the core, so the other blocks come from their
* schematics here.
.include build/xschem/startup.spice
.include build/xschem/erramp.spice
.include build/xschem/buffer.spice
.include build/xschem/ptrt.spice
.include spice/sumtra.spice
.include benches/pins.spice

* Both amplifier inputs carry feedback from PG, so the loop is probed in the
* amplifier's output wire, which every path passes through.
xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 B B A A FB FB SENSE SENSE RETURN BREAK sumtra_open
.include benches/loads.spice
.include benches/loop.spice
.end
