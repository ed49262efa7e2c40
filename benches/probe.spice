* LOOP PROBE
* Two-run voltage and current probe (Middlebrook's double injection) in the
* wire from RETURN, the side that the loop drives, to BREAK, the side that
* carries the signal on round the loop. Both sides keep their own loading,
* and the loop gain follows from
*   Tv = -v(RETURN)/v(BREAK) with the voltage injected,
*   Ti = -i(RETURN side)/i(BREAK side) with the current injected,
*   T = (Tv Ti - 1) / (Tv + Ti + 2).
* The deck runs its operating point first and sets op_ok where figures may
* be printed.
vprobe BREAK RETURN dc 0 ac 1
iprobe 0 RETURN dc 0 ac 0

.control
if op_ok
  ac dec 40 1m 100meg
  let tv = -v(return) / v(break)
  set probe_plot = $curplot

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1m 100meg
  let ti = -1 / i(vprobe) - 1
  let tv = {$probe_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  alter vprobe acmag = 1
  alter iprobe acmag = 0

  let gain_db = db(loop)
  let phase_deg = cph(loop) * 180 / pi
  let dc_gain_db = gain_db[0]
  let points = length(loop)
  let above = mag(loop) gt 1
  let crossings = mean(abs(above[1, points - 1] - above[0, points - 2])) * (points - 1)
  let first_real = real(loop[0])
  let negative = first_real gt 0
  echo "dc_gain_db = $&dc_gain_db"
  echo "crossings = $&crossings"

  * A margin is read only at a lone falling crossover of a loop that is
  * negative at DC. A second crossover anywhere in the sweep could set the
  * margin instead. A loop gain below zero at 1 mHz means the loop is open
  * around a right half-plane pole, where the crossover phase says nothing.
  if (crossings eq 1) and above[0] and negative
    meas ac ugf_hz when gain_db=0 fall=1
    meas ac phase_ugf find phase_deg at=ugf_hz
    let pm_deg = 180 + phase_ugf
    echo "ugf_hz = $&ugf_hz"
    echo "pm_deg = $&pm_deg"
  else
    echo "No margin is printed: $&crossings crossovers, real part $&first_real at 1 mHz"
  end
end
.endc
