* BREAK
* The deck opens one loop of sumtra_open between RETURN and BREAK, and ties
* RETURNM and BREAKM where the loop is single ended. The inductor closes the
* loop at DC and the capacitor injects the test signal.
lbreak RETURN BREAK 1g
cbreak BREAK INJECT 1
vinject INJECT 0 dc 0 ac 1

vdd VDD 0 {vdd}
vshdn SHDN 0 0

.control
op
let vref_op = v(vref)
let window = (vref_op gt 1.1808) * (vref_op lt 1.2192)
echo "vref_op_v = $&vref_op"
if window
  ac dec 40 1 100meg
  let loop = -(v(return) - v(returnm)) / (v(break) - v(breakm))
  let gain_db = db(loop)
  let phase_deg = cph(loop) * 180 / pi
  let dc_gain_db = gain_db[0]
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_ugf find phase_deg at=ugf_hz
  let pm_deg = 180 + phase_ugf
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm_deg"
else
  echo "VREF $&vref_op V lies outside 1.1808 to 1.2192 V, so no figure is printed"
end
.endc
