SUMTRA core loop gain with the drawn core, opened at both error amplifier inputs
.include build/xschem/startup.spice
.include build/xschem/erramp.spice
.include build/xschem/buffer.spice
.include build/xschem/ptrt.spice
.include spice/sumtra.spice
.include benches/pins.spice

xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 RETURN BREAK RETURNM BREAKM FB FB SENSE SENSE sumtra_open
.include benches/loads.spice
* The amplifier's - input is opened too and held at AC ground, so the loop is
* driven differentially and the positive path through A is not left closed.
lbreakm RETURNM BREAKM 1g
cbreakm BREAKM 0 1
.include benches/loop.spice
.end
