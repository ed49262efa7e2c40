SUMTRA macro, VREF at the operating point, trim code 16
.include benches/fixture.spice
.include benches/loads.spice

vdd VDD 0 {vdd}
vshdn SHDN 0 0

.control
set num_threads=1
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
