SUMTRA macro, supply current with every output loaded
.include benches/supply_current.spice
.end
