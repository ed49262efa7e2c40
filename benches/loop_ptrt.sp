SUMTRA V-to-I loop gain of the PTRT cell, opened at its OTA's - input
.include spice/sumtra.spice
.include benches/pins.spice

xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 B B A A FB FB RETURN BREAK sumtra_open
.include benches/loads.spice
vreturnm RETURNM 0 0
vbreakm BREAKM 0 0
.include benches/loop.spice
.end
