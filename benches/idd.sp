SUMTRA supply current with every output loaded
.include spice/sumtra.spice
.include benches/supply_current.spice
.end
