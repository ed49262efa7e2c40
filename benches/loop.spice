* SUPPLY
vdd VDD 0 {vdd}
vshdn SHDN 0 0

* OPERATING POINT
.control
set num_threads=1
op
let vref_op = v(vref)
let op_ok = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if not op_ok
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc

.include benches/probe.spice
