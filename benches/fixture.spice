.include benches/pins.spice

* REFERENCE
xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 sumtra
