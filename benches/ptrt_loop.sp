SUMTRA V-to-I loop gain of the drawn PTRT cell, probed between SENSE and its OTA's - input
* signoff/ptrt.toml lists only the PTRT cell, so the other blocks come from
* their schematics here.
.include build/xschem/startup.spice
.include build/xschem/core.spice
.include build/xschem/erramp.spice
.include build/xschem/buffer.spice
.include spice/sumtra.spice
.include benches/pins.spice

xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 B B A A FB FB RETURN BREAK PG PG sumtra_open
.include benches/loads.spice
.include benches/loop.spice
.end
