Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
block benches named here were scratch runs at the corner given, not rows of
the configuration.

Core and start-up
-----------------

- **Zero-TC tap lower than planned.** The code 16 tap first sat three trim
  steps below the point of least drift (20.2 ppm/C instead of 13.1) after a
  coarse sweep was misread. Three segments moved from the string to below
  tap 0, and the sweep was repeated over exactly -40 to 125 C.
- **Start-up never released.** A 1u/30u NMOS load on SENSE carried 10 uA and
  outran the sense copy. Two 0.5u/100u devices in series replace it.
- **Start-up chattered at low supply.** Between 0.7 and 1.2 V on the ramp
  SENSE rested at the inverter threshold and the npn transient stalled. A
  hysteresis gated by FIRE latched released with a dead core at ff_hot. The
  hysteresis is now gated by PG (MPH0 in series with MPH1), which is off
  while the core is dead, with about 1 pF on SENSE.
- **Cold SHDN release stalled.** The node between the two series load
  devices floated in shutdown. MNS0 now has its gate on VDD.
- **npn self-heating.** With selft on, the npn13G2 card stalled transients
  near zero current. Every npn carries selft=0, since a unit dissipates well
  under 1 uW.

- **Slow supply ramps stopped the solver.** On 10 ms and 100 ms ramps the
  transient stopped with "timestep too small" near VDD 0.6 to 1.1 V, naming
  a Q1 unit. The start-up acted while every tap switch and logic gate was
  below threshold. Transmission gates in the tap tree alone did not clear
  it. A supply detector (a PMOS and an NMOS diode in series, mirrored
  against a weak pull-up) now holds PG at VDD and the sink off until VDD
  passes about |Vtp| + 1.7 Vtn.
- **Detector released with a creeping edge.** At ff_hot and ss_cold on a
  10 ms ramp to 3.6 V the detector output fell over hundreds of
  microseconds, RUN crept up with it, and the solver stopped as the sink
  and MPOFF fought over PG. Trapezoidal integration cleared one case and
  broke another. A Schmitt inverter on the detector output now makes RUN
  snap.
- **Detector undefined below every threshold.** With two PMOS diodes and one
  NMOS threshold the detector output sat near VSS while VDD was under
  0.5 V at ff_hot, because the NMOS out-leaked the weak pull-up, so RUN rose
  and the sink pulled PG down at VDD 0.4 V. A second try with a latch
  (MNVH) on the detector held at some corners only. The chain now feeds a
  mirror eight times its width against the pull-up, and a 0.15 pF MIM from
  VDD holds the detector output at VDD while the pull-up lags on a fast
  ramp, where the Schmitt trigger had read the supply as good at 0.1 V.
- **A tighter abstol made it worse.** ``abstol=1e-15`` in the start-up bench
  cleared one 10 ms case and stopped two others. The bench keeps gear
  integration and ``reltol=1e-4`` only.
- **Solver stopped as the core woke on a ramp.** With the largest step at a
  thousandth of the ramp (1 us on 1 ms, 10 us on 100 ms), ngspice stopped
  with "timestep too small" on a Q1 unit just as the detector released the
  start-up: on 1 ms at ss_cold and 3.6 V (VDD 1.84 V) and at three
  crossings, and on 100 ms at tt and 3.0 V (VDD 1.45 V). The tt case and
  ff_hot at 3.0 V stopped at the same times with the schematic core, whose
  npn units have self-heating off, so the extracted units' self-heating is
  not the cause. The largest step is now a ten-thousandth of the ramp, kept within
  0.1 to 1 us, and those cases run.
- **Detector reads a good supply below 0.9 V at ff_hot.** A DC sweep of the
  detector alone showed LOWSUP pulled low from VDD 0.1 V up to the
  threshold at ff_hot, because the eight-fold mirror out-leaks the
  0.5u/100u pull-up in weak inversion. On a slow ramp RUN is then high and
  the start-up arms at VDD 0.4 V. On the 100 ms ramp at ff_hot the solver
  stopped at VDD 0.44 V, where the detector changed state. A 0.5u/35u
  pull-up held LOWSUP high from 0.3 V at ff_hot, but it moved the release
  at ss_cold from 1.78 to 2.49 V and the ff_hot run then stopped at 0.27 V,
  so it was not kept. With the largest step at 1 us (a ten-thousandth of
  the ramp, clamped), ``make ramps`` ran ff_hot at 3.0 V through
  (1.1982 V) but stopped again at 3.6 V, at 11.9 ms (VDD 0.43 V), on
  Q2 unit X328 of the extracted core, after ngspice warned that the
  card's temperature limiting function received NaN. The same ramp with
  the schematic core, whose units carry ``selft=0``, started and settled
  at 1.1982 V (``signoff sim signoff/sumtra.toml startup --corner ff_hot
  --samples 0 --at ramp=100m --at vdd=3.6 --schematic``). The stop comes
  from the card's self-heating network at near-zero collector current,
  which extraction keeps on because it keeps only Nx on each unit. Three
  attempts did not clear it, so the case stays open in
  ``signoff/pending`` with that figure. After the buffer's gate clamp went
  in and the start-up bench moved to the trapezoidal rule, ``make ramps``
  ran the 3.6 V ramp at ff_hot through (1.1982 V) and stopped instead on
  the 3.0 V one, at 14.7 ms (VDD 0.44 V), on the same unit X328. The
  other four 100 ms ramps settle at 1.2007 V (tt) and 1.2038 V (ss_cold).
- **Solved start stopped the ramps on the extracted core (review finding
  E10).** On commit f6d1295 the start-up bench stopped with "timestep too
  small" on Q2 unit X328 on the 10 us ramp to 3.0 V at tt (15.2 us), a run
  of the CI set, as it did on the 100 ms ramp to 3.0 V at ff_hot (14.67 ms,
  VDD 0.44 V). In scratch copies of the tt run, selft=0 on all 508 extracted
  npn units ran it to 1.2007 V, but so did selft=0 on the 160 Q2 units, the
  160 Q1 units or the 188 dummies alone, and so did gear integration, KLU or
  a 20 ns step. The stop needs the self-heating, yet no one device or
  setting. The run solved the operating point at VDD = 0 V first, which
  seeds every npn junction at its critical voltage, and an operating point
  with the self-heating on in any one group alone made ngspice report a NaN
  in its temperature limiting. Every source of the bench is zero at t = 0,
  so the all-zero state is that operating point exactly, and the bench now
  starts from it (``uic``). Both stopped cases then ran through (the ff_hot
  one past 16 ms, where the start-up had not yet released). A run that
  solved the operating point and then started from zero took the same time
  points as the start from zero, so the NaN itself is not carried into the
  transient. The start changes the path from the first step on.
- **Long steps stopped the slow ramps where the start-up releases.** With
  the start from zero and the largest step at a thousandth of the ramp
  (10 us on 10 ms, 100 us on 100 ms), every 10 ms and 100 ms ramp at tt
  stopped with "timestep too small" at VDD 1.45 to 1.47 V, the supply of the
  review's stop, each after ngspice reported a NaN in an npn unit's
  temperature limiting (``make ramps``, the six tt runs). A 3 us step
  stopped at the same time on the 10 ms ramp to 3.0 V, and a 1 us step ran
  through it. The 10 ms ramps to 3.0 and 3.3 V at ss_cold ran with 10 us.
  The bench now lets the step follow the waveform (``trtol=1``) up to 1 us
  on every ramp.
- **The 100 ms ramps at ff_hot still stop.** With that bench both 100 ms
  ramps at ff_hot stopped with "timestep too small" on Q1 unit X647, at
  14.67 ms (to 3.0 V) and 11.91 ms (to 3.6 V), at VDD 0.44 and 0.43 V where
  the supply detector changes state and at the times of the earlier stops.
  Each run had reported a NaN in an npn unit's temperature limiting first.
  Scratch copies of the 3.0 V run with selft=0 on all 508 units, or with
  the default ``trtol=7``, passed that point without a NaN (run to 16 ms
  only). The default ``trtol`` also passed the release at tt on the 10 ms
  ramp to 3.0 V (run to 5.5 ms) and ran the four start-up runs of CI at tt,
  with the largest VREF on the 10 us ramps at 1.2023 V against 1.2020 V
  with ``trtol=1``. It was not run to the end of a 100 ms ramp, at the other
  corners or on the other 10 ms ramps, so the bench keeps ``trtol=1`` and
  the case stays open in ``signoff/pending``. On the folded core the three
  100 ms ramps at ff_hot stopped the same way (the one to 3.3 V at
  13.18 ms), while the six at tt and ss_cold ran to the end.

Top level and benches
---------------------

- **Trim pins at 37 V.** A B-source written as v(VDD)*{floor(code/1)-...}
  gave 36.8 V on TRIM0, because ngspice did not evaluate the braces inside
  the B-source expression. Each bit is now a .param that the B-source
  multiplies.
- **False operating point.** The whole-circuit .op failed gmin and source
  stepping and fell back to a transient that stopped in no DC solution
  (VREF 1.04 V, B 90 mV below A). A 1 ms transient from there settled at
  the right point. ``rshunt=1e12`` makes the .op converge directly.
- **Gear integration stopped on the 10 us ramp.** With the buffer's gate
  clamp in place, the start-up bench on the 10 us ramp to 3.6 V at tt
  stopped with "timestep too small" at 7.96 us, on the extracted Q2 unit
  X328, whose self-heating the extraction keeps on. The other eleven ramps
  ran. Gear with its order held at 2 stopped at the same time, a fifth of
  the largest step (0.02 us) ran through, and so did the trapezoidal rule
  at the usual step. The bench now uses the trapezoidal rule, which keeps
  its run time, and every ramp of the set runs with it. The wake bench,
  whose deck was not changed, also ran at the three corners with the clamp.
- **Planted Q2 cell slip timed out in the fault check.** One Q2 unit placed
  as the Nx = 1 cell (``tests/faults/core_q2_nx.patch``) moves the extracted
  VREF 2.41 mV from the model at ss_cold, but on the patched core the model
  bench's reference sweep and ``.noise`` run converge slowly. In the CI run
  on 6a859f5 the tt and ff_hot runs passed signoff's 30-minute time-out, so
  model_agreement gave no value there and the fault check did not count the
  slip caught. The patched core extracts as 1621 single-emitter npn devices
  instead of 348 of Nx = 1 and 160 of Nx = 8 (counted in the two runs'
  ``cells.spice``), and its reference sweep took 28 minutes at tt against
  1.5 minutes on the clean core. The case stays in as a listed miss in
  ``signoff/pending``. A second model fault, tap 16 dropped on the node of
  tap 17 (``tests/faults/core_tap_slip.patch``), changes only wiring: a
  hand run of the model bench on a patched copy at tt read a 1.65 mV gap
  in 2.5 minutes.
- **Amplifier bench railed with a closed servo.** The error amplifier's
  own bench first closed a loop from PG back to INP, so that PG would rest
  at its level in the reference. As an integrator (a transconductance into
  a large capacitor) it settled with PG 1.5 V low, held there by the
  1e12 Ohm rshunt on the integrator's node. As a gain of 1e4 through a
  long RC it found PG at 0.19 V and INP kilovolts away, a solution in
  which the servo and the railed amplifier agree (tt, scratch runs). The
  bench now holds PG at its level with a source and reads the output
  current at an input of 0 and +-1 mV, and the offset is where that
  current is zero (the current is straight to 0.1% over +-2 mV).
- **Amplifier bench read as a failed run.** The runner treats any output
  line with the word "error" as a failure, and ngspice echoes the deck's
  title. A bench titled after the error amplifier failed at once, so the
  amplifier decks are titled by cell name.
- **Q2 cell slip caught by a short bench.** The model_point bench runs the
  parameter benches and the reference at 27 C alone and skips the noise
  run. On patched copies it read 1.40, 1.43 and 1.39 mV for the Q2 cell
  slip (tt, ss_cold and ff_hot, each run about a minute) and 1.22, 1.16
  and 1.27 mV for the tap slip (36 s at tt), against 0.029, 0.070 and
  0.004 mV on the clean core (61 s for the three corners). The reference
  sweep of the model bench also lost its two extra runs a half (it ran one
  ``.dc`` per probe), and the full bench at tt took 1.5 minutes instead of
  2.9. On the Q2 cell slip the full bench then read 2.07 mV at tt in 5.6
  minutes, but at ff_hot its ``.noise`` run of the whole reference, which
  started 3 minutes in, had not ended when signoff stopped the bench at 30
  minutes. The noise run is what the short bench leaves out.
- **Core loop read 22 dB.** The first loop_core bench opened only the +
  input. The - input, on A, closed a positive path around the amplifier.
  Both inputs are now opened.
- **Cold drift sweep failed.** The trim bench swept temperature from -40 C,
  whose operating point did not converge at ss_cold. The sweeps now start
  at 25 and 30 C and walk out to either end.
- **Wake stalled a few microseconds after SHDN release.** The npn card
  stopped with "timestep too small" at ss_cold and 3.6 V, and after a first
  fix (a 0.2 us maximum step) at tt and 3.0 V in the CI run. Which case
  stalls changes with the step control: a 100 ns edge, trapezoidal
  integration, trtol=1 and itl4=100 each cleared some cases and broke
  others. A 0.1 us maximum step ran all six wake cases to 1.198 to
  1.204 V.
- **Wake at a crossing ran past signoff's 30 minutes.** At ff_hot_wcs and
  3.0 V the wake bench, stepping 0.1 us through 1.6 ms with the 320
  extracted npn units and their self-heating nodes, had not ended after 30
  minutes, twice; the schematic core ran the same case to 1.2063 V. A hand
  run of its first 100 us (SHDN still high) took 2.9 minutes, so the time
  goes into every step, not into one stall. ``crossings/crossings.toml``
  sets ``patience = 3``, and the run ended in 47 minutes at 1.2063 V. The
  vref, startup, seeded, loop, settle and psrr benches of the recorded
  crossings had run before that setting, and none reached the usual
  time-out; amp and wake ran again after it.
- **Late start-up read as a unit slip.** The first CI run with the ramp
  rows failed ``startup_ramp_late``: signoff run took 0.0157 ms against a
  0.5 ms limit for a figure printed in the wrong unit. The figure is in ms
  (VREF settles 16 us after a 10 us ramp ends), so the startup bench
  declares ``late_ms`` as printed.
- **Temperature table from separate ops.** The first VREF table ran one .op
  a temperature and read 1.07 V and 1.00 V at some points. It now runs one
  .dc sweep, which starts from the neighbouring solution, and refuses any
  point outside the VREF window.

- **Planted fault went stale.** Adding reasons beside the start-up devices
  moved the context of the planted patch, so it no longer applied and the
  CI run failed its fault check. The patch was made again against the new
  files, and a test now checks that every planted patch applies.
- **PTRT bench stalled in a transient op.** With the wider ITRIM, SPARSE
  found no pivot on a floating tap-tree node at ff_hot (3.6 V, VREF code
  16), gmin and source stepping failed, and ngspice fell back on a
  transient op that ran past signoff's 30 minutes. KLU alone converged
  there but failed the hot temperature sweep at tt. The ptrt bench now
  switches the transient op off, because its end state need not be a DC
  solution, and runs a failed deck again with KLU, so every figure comes
  from a converged operating point.
- **Wake bench found no operating point at ff_hot.** In the CI run on
  6474513 the wake bench at ff_hot and 3.6 V found no operating point in
  shutdown: SPARSE gmin and source stepping failed, and the transient op
  stopped with "timestep too small" on Q2 unit X328 of the extracted core,
  after ngspice reported a NaN in the npn card's temperature limiting
  (self-heating, which extraction keeps on). The same deck with KLU
  (hand run on that run's netlist) converged by gmin stepping and read
  1.1982 V, 0.012 ms and a largest Vce of 0.43 V. The wake bench now runs
  on KLU at every corner.
- **Trim bench stopped on a mismatch sample.** In the CI run on 278bce3
  the trim bench found no operating point for tt sample 21 at code 31:
  gmin and source stepping failed, and the transient op stopped with
  "timestep too small" on Q2 unit X328. The ptrt bench's fallback (no
  transient op, KLU after SPARSE) moved into the shared deck code, where
  every code search and the trim bench's temperature run use it. A hand
  run of ``benches/trim.py`` on that sample's header and netlist from the
  CI run folder then failed on SPARSE after 2 minutes, converged on KLU,
  and read code 16, -0.031% and 12.9 ppm/C.
- **CI near its 120-minute limit.** Clean-clone runs took 87 to 103
  minutes. The Q2 cell slip's model bench ran on 1273 single-emitter npn
  devices past signoff's 30-minute time-out. The ptrt bench searched the
  VREF code, which moves no core current, and ran each pin level's
  temperature sweep once for each current. The start-up bench held its step
  at 0.1 us on every ramp and made the 1 ms ramp to 3.0 V twice at each
  corner, and the three configurations ran one after another. Both layout
  slips now go to the model at 27 C alone (``model_point``, about a minute
  a corner on the patched core). The ptrt bench reads at code 16 and sweeps
  only the two pin levels its rows read, with IPTAT's compliance on a bench
  of its own, and every sweep echoes all its probes. The start-up bench
  starts from the zero state and lets its step follow the waveform, and its
  own rows were split so that each ramp is run once. The configurations now
  run side by side. The clean-clone run on 40f0f9c took 38 minutes, with
  the spec check's runs at 274 minutes of one core against about 470.
- **Trim searches walked on a dead reference.** On a copy with PG held at
  VDD, the ptrt bench's VREF search found every code at the same 2 mV and
  walked code by code, 16 runs each retried on KLU, before its window check
  could act, because the check came after the search. The trim and ptrt
  benches now check the window on the first codes and hand them to the
  search, and ``tests/test_window.py`` runs every windowed bench on that
  copy.
- **100 ms ramps stopped by signoff's time-out.** ``make ramps`` ran the
  100 ms ramps at tt and ss_cold under ``signoff/sumtra.toml``, whose runs
  end at 30 minutes, and all six stopped there unfinished, because a 100 ms
  ramp at steps of at most 1 us takes about 40 minutes of one core. The
  target now runs under ``crossings/crossings.toml`` (patience 3), where
  the six ran to the end.
- **Settle run at ff_hot four times slower.** In the CI run on 40f0f9c the
  settle bench at ff_hot took 16.6 minutes, against 3.3 before, with the
  same 10,044 time points and the same 0.342 us. Either block's earlier
  layout in place of its new one brought it to 4.3 to 4.7 minutes, and KLU
  in place of SPARSE to 4.1 minutes with the same figures. The cause was
  not found, and the bench was not changed after that CI run, so the case
  is open.
- **One PTRT mismatch sample past 4 C.** In the CI run on 40f0f9c sample 7
  read 4.49 C in the stretch row ptrt_mismatch, where the run on 55a0ec7,
  before the core was redrawn, read at most 3.73 C. The sample reads the
  same at the VREF code its trim chose as at code 16, so the ptrt bench's
  reading at code 16 is not the cause. Whether the redrawn core or another
  draw of the samples moves it was not run, and the row is listed in
  ``signoff/pending``.

Error amplifier
---------------

- **Fold sinks in triode.** With 4u/20u sinks the NMOS cascodes and the PMOS
  mirror gave 1.6 uV each of input-referred 0.1 to 10 Hz noise at tt. The
  sinks were moved to 16u/16u, the cascodes to 8u/8u and the mirror to
  8u/16u, which brought the total to 3.2 uV.
- **Fold nodes too high when hot.** With 240 kOhm under the cascode-bias
  diode the fold nodes sat 0.9 V above VSS at ff_hot, past the triode limit
  of the input pair at 0.42 V inputs. The diode now has 120 kOhm below it and
  the sinks 80 kOhm, which gives 0.37 V at tt.
- **Loop does not balance with PC close to VDD when hot.** With PC 1.3 V
  below the PG-unit sources at ff_hot the cascoded units top out near 14 uA a
  branch, so B stays below A for any PG. The cascode bias must sit about
  1.7 V below the unit sources when hot.

- **Fold sinks below saturation (review finding L2).** With 120 kOhm under
  the cascode-bias diode the fold nodes sat at 0.28 to 0.49 V, 50 to 72 mV
  short of the sinks' saturation at every corner, and the output
  conductance at PG turned negative at ff_hot, which left the core loop
  without a phase margin there. 200 kOhm lifts the fold nodes to 0.44 to
  0.76 V, and the amp bench now prints the smallest margin of every device.
- **Mirror cascode out of saturation when hot.** MPCP and MPCM at 4u/1u left
  saturation at ff_hot. At 2u/8u, long like MPC, their Vsg follows PC. A
  wider device (W/L above 0.25) made the .op fail at ss_cold.
- **Benches left behind by a new port pair.** The core loop probe added the
  PGOUT and PG pair to the open reference, and the amp bench and the core's
  own loop bench still wrote the old port list, so ngspice stopped with "Too
  few parameters for subcircuit". Both now join PGOUT to PG, and the core's
  loop bench uses the same probe as the reference's.
- **Amplifier bench lost its operating point at 125 C with wcs passives.**
  At the crossings ss_hot_low and ff_hot_wcs the open reference of the amp
  bench, with the extracted core, failed gmin, source and transient stepping
  (ss_hot_low) or ran past signoff's 30 minutes (ff_hot_wcs), while the
  closed reference of the vref bench solved at both. The schematic
  amplifier and core solved both without help. A nodeset of PG alone, taken
  from the closed reference, cleared both crossings but made ff_hot_low
  crawl past eight minutes. The bench now solves the closed reference first
  and sets PG, A and B of the open one from it; all eight crossings then
  gave their figures (68.1 to 98.2 mV of margin, 92.8 to 118.4 dB).

Start-up layout
---------------

The figures below are from ``signoff run signoff/startup.toml --only drc,lvs
-j 2`` on the block as first drawn. LVS matched on every try, and the
failures were all in the kit's DRC deck.

- **Kit generator's own Metal2 space on the 0.5 um wide devices.** With the
  gate vias on, the generator draws the Metal2 gate bar of an sg13_hv device
  of w = 0.5 um 0.185 um from its drain and source strips, under the
  0.21 um of M2.b, so every long-channel device (MNS0, MNS1, MNV0, MPV1,
  MPV3) failed twice at each end. These five are now made with ``viagate
  0``, and their gates are taken up from the Metal1 bar by a via of their
  own.
- **EXTBlock notches between the RLIM segments.** The shared step grows an
  EXTBlock box around each rppd segment, and at the row's 1.48 um pitch
  the boxes left 21 notches under the 0.31 um of EXTB.b. The layout script
  replaces them with one box over the whole row.
- **PMOS wells 0.6 um apart.** Devices of the first PMOS row stood 0.6 um
  apart, under the 0.62 um NWell space of NW.b even on one net. The PMOS
  devices now abut, so their wells merge.
- **Metal2 and Metal3 notches at the vias.** A 0.3 um Metal2 jog into a
  0.4 um via pad left 0.2 um notches beside every source and drain strip
  (M2.b), and the rail ties of two rows on one x left their Metal3 stubs
  0.15 um apart (M3.b). The jogs are now as wide as the pads, and
  neighbouring rows tie at different x.

Buffer
------

- **Second stage set the offset.** A 2 x 8u/2u common source held STAGE1 at
  0.68 V against 1.17 V on the mirror, which gave -1.7 mV at VREF at ff_hot.
  Two 4u/4u devices give -0.4 mV.
- **Phase margin at 10 pF.** With 26 kOhm in series with the Miller
  capacitor the margin was 48 degrees at tt. 60 kOhm puts the zero near the
  unity-gain frequency and gives 64 degrees.
- **Loop break on an internal node.** A testbench break written on the top
  level FB reached nothing, because FB was internal to the buffer, and the
  operating point fell to VREF = 0 V. The divider tap (FB) and the OTA input
  (FBIN) are now separate ports that the top level joins.
- **VREF overshoot on the supply ramp (review finding L5).** On a 1 ms ramp
  to 3.0 V at ss_cold the core starts at VDD 1.86 V, while the follower
  needs about 2.2 V to bring VREF to 1.2 V. Until then the OTA saw VREF
  low and wound STAGE1 down to 0.15 V, with MCS off and GATE at VDD. Once the
  supply caught up, STAGE1 rose and lifted GATE through the Miller capacitor
  to 0.1 V above VDD before MCS conducted, so VREF peaked at 1.3316 V and
  rang twice. The figure is from ``signoff sim signoff/sumtra.toml startup
  --corner ss_cold --samples 0 --at ramp=1m --at vdd=3.0`` with the core and
  error amplifier extracted, and a hand run of the same deck that saved the
  buffer's nodes. MPCLAMP (16u/2u, gate on PG) now clamps GATE a little
  below SPLOAD. Its current goes to MNBLEED, a quarter-unit sink, and only
  the excess spills into STAGE1 through the diode MNSPILL, which keeps STAGE1
  up during the ramp. The same run then peaks at 1.2048 V and settles to
  0.5% at 0.88 ms, against 0.74 ms before. The whole set of ramps (10 us
  and 1 ms to 3.0 and 3.6 V at tt, ss_cold and ff_hot, ``--out
  build/l5set_trap``) then peaks at 1.1984 to 1.2050 V and settles at
  1.1981 to 1.2038 V, 0.73 to 0.94 ms after a 1 ms ramp starts.
- **Ramp clamp moved VREF when hot (L5, first attempt).** MPCLAMP first
  drained straight into STAGE1. The 1 ms ramp at ss_cold peaked at
  1.2039 V, but on both ramps to 3.0 V at ff_hot VREF settled at 1.1929 V
  against 1.1982 V before (``signoff sim signoff/sumtra.toml startup
  --corner ss_cold,tt,ff_hot --samples 0 --at ramp=10u,1m --at
  vdd=3.0,3.6``, extracted core and error amplifier). The degeneration drop
  is PTAT (0.53 V at 125 C), which leaves GATE closer to SPLOAD when hot.
  The clamp, the only change, conducted in regulation there, and a current
  into STAGE1 acts as an input offset. The clamp current in regulation now goes to VSS.
- **Guarded clamp let go with a jump (L5, second attempt).** A sense copy
  of one MCS finger against a sixteenth PG unit, with 1.3 pF on the
  comparator node, closed the clamp path only while MCS was nearly off. On
  the 1 ms ramp at ss_cold it opened while the clamp still carried the load
  current and VREF was at 1.09 V, and GATE jumped, so VREF peaked at
  1.2189 V, 5 mV inside the 1.224 V row. The clamp is now always connected,
  and MNBLEED takes its current in regulation instead.

PTRT cell
---------

- **No room for an IPTAT cascode.** At 3.0 V, 125 C and the pin at 2.0 V an
  8u/1u cascode lost 0.81% even with PC at 0 V, because the 8u/2u unit at
  13.3 uA needs about 0.47 V by itself. The cascode was dropped, and the
  degeneration alone holds IPTAT within 0.56%.
- **Zero at -59.7 C.** The rsil share of R3 was added on top of five
  full-length rppd units (102.3 kOhm), which read -7.5 C at 125 C. The rppd
  units were shortened to 75.05 um, so R3 is 100 kOhm.
- **Zero moved with the tap.** R3 was first scaled by estimate to the
  1.044 V tap (96 kOhm), which put the zero near -50.7 C and read 7.2 C off
  at tt. 97.9 kOhm brings the tt reading to 1.7 C.
- **Output gain sigma of 2.4%.** 1u/2u NMOS units and a 16u/2u PMOS mirror
  spread the gain by more than the trim range has spare. L = 8 um throughout
  gives 0.73 to 0.82%. The LSB leg is a series pair, because 16 um lies
  beyond the model's 10 um range.
- **OTA offset of 1.29 mV.** A larger input pair and longer loads bring it to
  0.55 mV. The phase margin then fell to 63 degrees, so the compensation
  capacitor went from 1.3 to 2.4 pF.
- **Zero of IPTRT spread with the core current.** In 30 mismatch samples at
  tt the zero moved by 1.45 C (one sigma), and 6 samples read more than 4 C
  off (worst 6.2 C). The shift followed IPTAT at 27 C by -2.06 C per
  percent and left only 0.44 C unexplained, so the PTAT copy, R3 and the
  OTA spread the zero far less than the core current (delta-Vbe over R1)
  does against the trimmed VTAP. A gain trim at 27 C cannot move a zero.
  The hot end also read high (1.65 C at 125 C, tt), because npn
  collector-substrate leakage in the core lifts the PTAT current by 0.45%
  there. At ff_hot the bcs rppd sheet needed a gain of 0.86, below the 0.88
  of code 0, and the reading missed by 6.7 C, while tt already trimmed to
  code 9. Both runs had the core and error amplifier extracted
  (``signoff sim signoff/sumtra.toml ptrt --corner tt --samples 30`` and
  ``--corner ff_hot --samples 0``).
- **First attempt, wider trim and a colder zero.** The output mirror became
  20 units with legs of 4, 2, 1, 0.5 and 0.25 units over the 25 diode
  units, so a step is 1.04% and the gain runs from 0.80 to 1.11. R3 units
  went to 73.95 um, which puts the zero 2 C below -55 C so that the -40 C
  error balances the leakage at 125 C. Over 30 samples at tt the worst
  error was 4.03 C and 1 of 30 lay outside 4 C. At ff_hot the operating
  point at VREF code 16 did not converge and the run stopped after 30
  minutes, so no ff_hot figure came out. The same corner at 3.0 V read
  1.12 C at ITRIM code 4. The tt run used KLU alone, whose hot sweep failed
  at the nominal point, so tt itself gave no figure (PTRT bench stalled in
  a transient op, under Top level and benches).
- **Second attempt, R3 driven from T.** The V-to-I converter now follows T,
  the top of R4, instead of VTAP. T holds I R4 on top of Vbe, so it falls
  with the core current, and the zero moves 1.40 C per percent of IPTAT
  instead of 2.06 C. R3 units went to 75.5 um (100.9 kOhm with RS3) for a
  zero 1.5 C below -55 C. Over 30 samples at tt the zero spread by 1.03 C,
  the worst error was 2.99 C and none lay outside 4 C. The nominal errors
  read 1.32 C at tt, 1.06 C at ss_cold (ITRIM code 26) and 0.95 C at
  ff_hot (code 6). Every run of both attempts had the core and error
  amplifier extracted and the other blocks on the schematic, and was made
  on a copy of the design before the buffer's gate clamp went in. This
  design is kept, and with both stretch rows met no third attempt was
  made. ITRIM codes over the mismatch samples ran from 13 to 19 around 15
  at tt, so at ss_cold a high sample would use codes up to about 30 of 31;
  no mismatch run was made at ss_cold. In the CI run on 278bce3, with the
  buffer's gate clamp, the nominal errors were the same, but over 30
  samples at tt the worst was 4.13 C (sample 22, high at 125 C) and 1 of
  30 lay outside 4 C. Over those samples the zero sat at -55.9 C on
  average (sigma 1.19 C) against -56.5 C nominal, and the error spread
  1.53 C (one sigma) at 125 C against 0.96 C at -40 C.
- **Third attempt, the zero 0.7 C lower.** With the mean and sigma above,
  the errors at -40 and 125 C two sigma out balance with the zero about
  0.7 C lower, so R3 units went to 75.75 um (101.2 kOhm with RS3).
  ``signoff sim signoff/sumtra.toml ptrt --corner tt --samples 30`` then
  read 1.76 C nominal and a worst of 3.73 C (sample 23, low at 115 C), none
  outside 4 C. These are the same 30 samples whose mean and sigma set the
  depth, so they are not an independent check. This design is kept.

Layout
------

- **Gate contacts under the Metal2 minimum area.** The small tap-switch
  devices' gate contacts failed M2.d in the kit's deck. The script grows
  each one to the minimum area.
- **rppd without EXTBlock.** Magic writes rppd without the EXTBlock layer
  (111/0), so the kit's decks saw no resistor. The core script adds it over
  each resistor, heads and body, grown 0.2 um. In the error amplifier the
  segments of a string lie closer than EXTBlock's spacing rule, so one
  EXTBlock covers the whole string.
- **A and B coupled through the Q2 collector track.** The first extraction
  put 516 fF between A and B, the two inputs of the error amplifier. The Q2
  collector track was raised away from the A track, which brought it to
  361 fF.
- **Trim range read at the corner temperature.** The core's trim rows first
  read codes 0 and 31 at each corner's temperature. The trim is set at
  27 C, so the rows read them there.
- **A fault build lost the kit's PCell module.** In the CI run on d69a21b
  the tap slip's build stopped with FileNotFoundError on
  ``/tmp/bondpad_code_pre.py``. The kit's KLayout PCell library writes each
  module it loads to the temp folder under a fixed name and deletes it after
  loading, and signoff builds the two layout faults side by side, so one
  build deleted the file the other was loading. Two bare loads of the
  library at once hit the same error in 2 of 10 tries here. The core script
  now loads the library through a temp folder of its own, and
  ``tests/test_layout.py`` checks that no module file is written to the
  shared one.
- **Error amplifier drawn over its earlier build.** The first build of the
  compacted amplifier came out at 57,135 um2 with 1,133 errors in Magic's
  own check, because ``load erramp`` read the cell that the previous build
  had left in ``build/layout`` and the script painted the new placement over
  it. Every block is now drawn by ``layout/draw.py`` in an emptied folder of
  its own under ``build/layout``.
- **Notches between short stubs and their pads.** With 0.3 um Metal3 stubs
  and Metal4 tracks, the kit's deck found 10 M3.b and 2 M4.b notches where a
  stub joined two 0.4 um via pads less than 0.6 um apart, or a track joined
  a 0.6 um Via4 pad beside a Via3 pad. Stubs and tracks are now as wide as
  the pads, and a Via4 pad within 1.2 um of a Via3 pad on its own track is
  joined to it by a 0.6 um bar.
- **Mirror margin read high from the earlier amplifier layout.** The earlier
  layout drew MNB in one piece and the fold sinks as halves, so the
  extracted sinks ran about 1% below MNB and the mirror's smallest margin
  read 65.6 mV at ss_cold, against 57.4 mV on the schematic. The compacted
  layout draws MNB as two halves of the sinks' own cell, and the extracted
  amplifier reads 58.6 mV (``signoff run signoff/erramp.toml``).
- **Via4 beside the MIM plates.** The first compacted amplifier joined PG to
  the lowest bottom plates with Via4 0.05 um from the MIM. The kit's deck
  passed it, but Magic's own rules flagged 2 places (MIM.i, Via4 at least
  0.81 um from a MIM). The PG track now runs below the plates and rises into
  them on Via4 and a Metal5 tab, 0.85 um from the MIM.
- **Trim links shorted across the segment.** With the trim links widened
  to 2 um and centred on the heads, the link on one head of a segment
  reached over the 1.41 um body to the link on its other head, and LVS
  found all 32 taps on one net. A link between neighbouring segments now
  lies flush with the head's inner edge and grows outwards only.
- **Matched strings still moved VREF by 1.2 mV.** With R4A and R4B wired
  alike (links on Metal2, two cuts a via on the jumpers), the wiring bench
  read +1.20 mV at tt with typical cuts and +1.94 mV with high ones
  (``signoff sim signoff/core.toml wiring --corner tt``, extracted core with
  the drawn path resistances in series). Matching the strings to each other
  was not enough: R4B's wiring was 504 Ohm, 1.04% of the string's
  48.4 kOhm, against R1's 30 Ohm, 0.55% of 5.48 kOhm, and VREF follows
  their ratio. Four cuts a via on jumpers and end routes, 2 um trim links
  and a second row of Via1 cuts on every head brought R4B to 260 Ohm and
  R1 to 21 Ohm, and the bench to +0.09 and -0.11 mV at tt and at most
  0.15 mV over the three corners.
- **Magic's resistance extraction lumps the npn emitters.** Once, outside
  sign-off, the core extracted with ``parasitics = "rc"`` (a scratch copy
  of signoff/sumtra.toml) read VREF 1.19583 V in the vref bench at tt,
  against 1.20072 V with the capacitance-only extraction. Magic ties all
  160 Q2 emitters, which come from the kit's GDS cells, to one point of
  E2, so a single 66 Ohm resistor between that point and R1 carries the
  run along a whole row track and the spine, where the drawn emitters
  share the tracks and the computed collection is 2.8 Ohm. With that
  resistor set to the computed 14.55 Ohm (collection, R1's head vias and
  its poly contacts) in the same deck, VREF read 1.20093 V. The path
  resistances of the strings and R1 in the extraction otherwise match the
  core script's figures plus the poly contacts of the heads. The wiring
  bench therefore keeps the computed figures.
- **Degeneration risers shorted after the MOS row moved under the array.**
  When the core was folded, the MOS row went under the array and its lanes
  began at their buses below it instead of above the degeneration
  resistors. The SB lane then crossed the SC riser, and LVS found 39
  resistors against 40 with SB and SC on one net
  (``signoff run signoff/core.toml --only drc,lvs``). The risers now cross
  the lanes on Metal5, and the bus order follows the lane order (a lane
  further left has a lower bus), so no lane crosses another net's riser or
  bus.
- **Tree levels too close for the inverter column.** With the tap tree's
  levels 5.9 um apart instead of 6.5, the kit's deck found 4 M3.b errors in
  the inverter column, where an inverter's source strap came within 0.12 um
  of the gate stub of the inverter below. Shifting every other inverter
  0.15 um right cleared the space above it but put the strap of the next
  one onto the shifted stub, and LVS found TRIM1 and TRIM3 shorted to VSS.
  Each inverter now sits 0.1 um right of the one below, which clears every
  pair. The same run found 2 MOS-row stubs under the Metal3 minimum area
  (M3.d) once the buses were 0.9 um apart, and the stubs are now at least
  0.5 um long. Moving the tree's first input to 0.85 um off the taps' grid
  brought two tap risers within 0.15 um of the 1 um row and T risers
  (M4.b), so the inputs sit 1.1 um off that grid.
- **Row jumpers not alike.** In the first fold, R4A ran from the second trim
  row to the third on a straight Metal4 riser while R4B needed a Metal5 jog
  with two more four-cut vias. The first two rows now start with a B
  segment, so both strings end each row head over the next row's start and
  join on the same plain riser. The third row's tap drops sit 2.5 um along
  their links, which keeps them off the grid of the second row's drops.
- **Two buffer device cells under one name.** Magic's generator names a cell
  from a hash of its parameters, and the buffer's 4u/2u PMOS and its
  two-finger gate clamp hashed alike. The second cell was written over the
  first, so every 4u/2u PMOS was drawn as the clamp. Each generated cell is
  now renamed as soon as it is made. The resistor cells keep the rppd
  prefix, because the EXTBlock step finds them by it, and the first build
  after the renaming stopped with no rppd cell found.
- **Buffer fingers drawn at the wrong width.** The generator takes the width
  of one finger. The first script divided 8 and 10 um by the finger count
  where the clamp is 16 um over two fingers and the follower 80 um over
  eight, so the cells no longer matched the pin table. LVS found the
  follower's gate and one clamp gate unconnected
  (``signoff run signoff/buffer.toml --only drc,lvs``). The widths are now
  the schematic's totals.
- **Buffer strings half their length.** Each segment of RPTAIL, RPLOAD,
  RLOADO and RLOADD is 154 um and each of RPSINK 308 um, but the first
  layout drew them as two and four 77 um segments, half of each string, and
  LVS reported every first segment at half the schematic's length. They are
  now 77 um segments, four to a 308 um string and eight for RPSINK, and
  RPLOAD and RPSINK moved to the right of the follower.
- **Notches at the buffer's two-cut vias.** The kit's deck found 6 M2.b
  notches where two Via2 pads met the 0.37 um heads and the FB link, 2 M4.b
  at the VSS rail ends beside the Metal5 bridge vias, and 8 M2.b where a
  square pad sat on a multi-finger gate strap. A Metal2 pad now covers both
  cuts on a head, the bridge vias sit 0.4 um inside the rail ends, and the
  pad on a finger strap keeps the strap's 0.2 um height.

Macro
-----

- **Supply tracks drawn over each other.** The first placement of the gap
  tracks under the core put VDD and VSS, each 2 um wide, 1.2 um apart, so
  the two would have been one net. It was seen while reading the offsets,
  before a check ran. The gap tracks now have offsets of their own, one
  pitch for the signal tracks and a wider one for the supplies.
- **Supply straps on the right cost a fifth of the area.** With VDD and VSS
  on TopMetal2 straps right of the column and a signal channel on the left,
  the first cut came to 1.27 times the blocks' area. The straps moved over
  the signal channel, each block's pads on its right edge reach them by a
  TopMetal2 finger over the block, and VSS passes under the VDD strap on
  TopMetal1. The channel pitch went from 1.0 to 0.8 um and the gaps were
  narrowed, which brought the macro to 1.18 with the blocks as drawn now.
- **TopMetal2 and Metal5 spacing.** The kit's deck found 12 TM2.a, 3 TM2.b,
  1 TM2.bR and 3 M5.b errors on the first macro: stacks whose TopVia2
  contacts left 1.9 um of TopMetal2, a finger's end 1.8 um from the VDD
  strap, two wide straps 2 um apart over a long run (5 um needed), and
  two-cut stacks under the straps whose Metal5 reached the channel's stubs.
  Finger stacks got a 2.4 um TopMetal2 pad, the finger ends 2.1 um from the
  strap, the straps stand 5 um apart, and the strap stacks have one cut.
- **Loop bench found no input pair.** The macro's loop bench looked for the
  buffer's input pair on a net named FB, and the extracted macro names its
  nets in lower case (fb, pg, xopen_pc). The bench and the wire-load script
  now match net names without regard to case, and the bench stops when the
  PMOS gates that it moves do not add up to the pair's 80 um.

- **Kit devices left at the origin.** The shared device step runs the kit's
  generator, which also places one instance of the device at the origin of
  the cell being drawn. In the first geometry pass of the PTRT script the
  sixteen devices piled up there, and every key read the extent of the last
  one. The PTRT script deletes that instance after each device step.
  Without that, a block drawn with the shared steps carries one stray device
  of every kind it generates.
- **EXTBlock between PTRT resistor segments.** The shared EXTBlock step
  grows each segment of a bank on its own, which left 0.08 um between
  neighbours at the banks' 1.48 um pitch, and the kit's deck found 40 EXTB.b
  errors. The PTRT script draws one EXTBlock box over each rppd bank.
- **RS3's guard ring.** The generator's guard ring around the rsil segments
  lies 0.2 um from the rsil's own EXTBlock (EXTB.c wants 0.31 um), 4
  errors. RS3 is drawn without the ring. Its body is the substrate, which
  the neighbouring rings tie to VSS, and LVS reads it on VSS.
- **Notches at the PTRT pins.** 0.4 um Via2 pads on the cells' 0.2 um
  drain, source and gate strips, and a 0.26 um bar along the 0.16 um guard
  rings, gave 80 M2.b and 117 M1.b errors. Via2 now sits inside the strip's
  own width, and the bar is as wide as the ring.
- **Half-width fingers.** The 0.5u/8u legs (MNQ1, MNQ0A, MNQ0B) have drain
  and source strips of 0.074 um2 (M2.d wants 0.144) and, with their gates
  joined on Metal2, 0.14 um from the gate strip (M2.b), 6 and 12 errors.
  These cells keep their gates joined through the poly, and each strip is
  widened outward to 0.4 um.
- **Split resistors read high.** With RP1, RP2, RB1 and RB2 drawn as two
  77 um segments each, every 154 um unit gained a pair of 35 Ohm heads
  (39.705 against 39.635 kOhm at tt in a bare ngspice run of the kit's
  rppd), and the extracted IPTRT read 0.33% low (4.156 against 4.170 uA at
  tt and 27 C, ``signoff sim signoff/ptrt.toml ptrt_op``). The segments are
  now 76.865 um, and the extracted cell reads 4.173 uA. The remaining
  +0.09% is RS3's ten added rsil heads (45 Ohm in 101.2 kOhm), which LVS's
  1% does not leave room to shorten away.
- **PTRT rows at 27 C ran at every process.** The first IPTAT and IPTRT rows
  of ``signoff/ptrt.toml`` took 5% about the tt schematic. With
  ``at = {temp = 27}`` signoff runs them at ss and ff at 27 C as well, where
  IPTAT reads 9.10 and 11.12 uA, and both rows failed. They now take the
  schematic's span over the three processes with 2% margin.
- **Capacitor units lost the edge term.** The PTRT's 40u compensation plate
  was first split into four 20u units of the same area. The kit's cap_cmim
  adds 40 aF per um of edge, so the four units held 6.4 fF (0.27%) more
  than the plate. The units are now 19.975u, 2.4068 pF against 2.4064 pF.
- **CI past 45 minutes with five extracted blocks.** The first clean-clone
  run with every block drawn took 48 minutes (spec check 2588 s against
  2103 s with two blocks drawn), and its fault check missed the start-up
  fault, which was planted in the schematic that the reference no longer
  simulates. The start-up fault is now planted in the drawing and aimed at the
  start-up's own row, and the same slip in the schematic is a fault on the
  start-up's LVS. The drawn blocks'
  and the macro's configurations run at a lower priority beside the
  reference's. Command benches that tried KLU before SPARSE were a fifth
  faster at tt with the same figures, but KLU's temperature sweep found no
  DC solution at ff_hot and on a mismatch sample of the trim bench, so
  SPARSE stays first.
