Crossings and slow ramps
========================

This file is typed out by ``scripts/crossings_doc.py`` from the logs of
``make crossings`` and ``make ramps``. Edit the script, not this file.

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, with the core and error amplifier
extracted from their layouts and the other blocks on the schematic with
estimated wire loads, at trim code 16. Each bench is one ``signoff sim``
over the eight corners with no mismatch samples, one ngspice run a corner
and condition, as ``make crossings`` writes it, for example::

    signoff sim crossings/crossings.toml loop_buffer --corner ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,tt_wcs,tt_bcs,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2 --out build/crossings/loop_buffer

``crossings/crossings.toml`` gives each run three times signoff's usual
time-out (``patience = 3``), because the wake bench at ff_hot_wcs and 3.0 V
takes about 47 minutes. The logs recorded here are dated 2026-12-25.

The crossing runs were made before the buffer's gate clamp (review finding
L5) went in and before the start-up bench moved from gear to trapezoidal
integration and then to a start from the zero state, and were not run again
after them. The slow ramps below were run with the current bench.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - res, cap, hbt
   * - ss_cold_high
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ss_hot_low
     - ss
     - 3.0 V
     - 125 C
     - wcs
   * - ff_cold_high
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - tt_wcs
     - tt
     - 3.3 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 3.3 V
     - 27 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 12 10 18 60

   * - Corner
     - Bench
     - Condition
     - Figures
   * - ss_cold_high
     - vref
     - -
     - vref_v=1.2038, vce_max_v=0.69947
   * - ff_hot_low
     - vref
     - -
     - vref_v=1.1982, vce_max_v=0.42872
   * - ss_hot_low
     - vref
     - -
     - vref_v=1.2064, vce_max_v=0.44029
   * - ff_cold_high
     - vref
     - -
     - vref_v=1.1981, vce_max_v=0.69273
   * - tt_wcs
     - vref
     - -
     - vref_v=1.2049, vce_max_v=0.59722
   * - tt_bcs
     - vref
     - -
     - vref_v=1.1985, vce_max_v=0.58855
   * - ss_cold_bcs
     - vref
     - -
     - vref_v=1.1981, vce_max_v=0.69273
   * - ff_hot_wcs
     - vref
     - -
     - vref_v=1.2063, vce_max_v=0.44029
   * - ss_cold_high
     - startup
     - vdd=3.0
     - vref_v=1.2038, settle_ms=0.73756, late_ms=0, vce_max_v=0.6997
   * - ss_cold_high
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.2038, settle_ms=0.025663, late_ms=0.015663, vce_max_v=0.70277
   * - ss_cold_high
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.2038, settle_ms=0.021377, late_ms=0.011377, vce_max_v=0.71436
   * - ss_cold_high
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.2038, settle_ms=0.73756, late_ms=0, vce_max_v=0.6997
   * - ss_cold_high
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.2038, settle_ms=0.6158, late_ms=0, vce_max_v=0.69973
   * - ff_hot_low
     - startup
     - vdd=3.0
     - vref_v=1.1982, settle_ms=0.79675, late_ms=0, vce_max_v=0.42873
   * - ff_hot_low
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.1982, settle_ms=0.022772, late_ms=0.012772, vce_max_v=0.42892
   * - ff_hot_low
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.1982, settle_ms=0.019753, late_ms=0.0097531, vce_max_v=0.42892
   * - ff_hot_low
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.1982, settle_ms=0.79675, late_ms=0, vce_max_v=0.42873
   * - ff_hot_low
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.1982, settle_ms=0.66385, late_ms=0, vce_max_v=0.42873
   * - ss_hot_low
     - startup
     - vdd=3.0
     - vref_v=1.2064, settle_ms=0.81829, late_ms=0, vce_max_v=0.4403
   * - ss_hot_low
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.2064, settle_ms=0.031637, late_ms=0.021637, vce_max_v=0.44034
   * - ss_hot_low
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.2064, settle_ms=0.02729, late_ms=0.01729, vce_max_v=0.44034
   * - ss_hot_low
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.2064, settle_ms=0.81829, late_ms=0, vce_max_v=0.4403
   * - ss_hot_low
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.2064, settle_ms=0.68187, late_ms=0, vce_max_v=0.4403
   * - ff_cold_high
     - startup
     - vdd=3.0
     - vref_v=1.1981, settle_ms=0.69243, late_ms=0, vce_max_v=0.6939
   * - ff_cold_high
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.1981, settle_ms=0.018916, late_ms=0.008916, vce_max_v=0.69284
   * - ff_cold_high
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.1981, settle_ms=0.015945, late_ms=0.0059453, vce_max_v=0.69528
   * - ff_cold_high
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.1981, settle_ms=0.69243, late_ms=0, vce_max_v=0.6939
   * - ff_cold_high
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.1981, settle_ms=0.57772, late_ms=0, vce_max_v=0.69392
   * - tt_wcs
     - startup
     - vdd=3.0
     - vref_v=1.2049, settle_ms=0.70887, late_ms=0, vce_max_v=0.59734
   * - tt_wcs
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.2049, settle_ms=0.026891, late_ms=0.01689, vce_max_v=0.59728
   * - tt_wcs
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.2049, settle_ms=0.022766, late_ms=0.012766, vce_max_v=0.59728
   * - tt_wcs
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.2049, settle_ms=0.70887, late_ms=0, vce_max_v=0.59734
   * - tt_wcs
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.2049, settle_ms=0.59011, late_ms=0, vce_max_v=0.59731
   * - tt_bcs
     - startup
     - vdd=3.0
     - vref_v=1.1985, settle_ms=0.70678, late_ms=0, vce_max_v=0.58855
   * - tt_bcs
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.1985, settle_ms=0.02163, late_ms=0.01163, vce_max_v=0.58866
   * - tt_bcs
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.1985, settle_ms=0.018452, late_ms=0.008452, vce_max_v=0.58866
   * - tt_bcs
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.1985, settle_ms=0.70678, late_ms=0, vce_max_v=0.58855
   * - tt_bcs
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.1985, settle_ms=0.58957, late_ms=0, vce_max_v=0.58856
   * - ss_cold_bcs
     - startup
     - vdd=3.0
     - vref_v=1.1981, settle_ms=0.73723, late_ms=0, vce_max_v=0.69327
   * - ss_cold_bcs
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.1981, settle_ms=0.020967, late_ms=0.010967, vce_max_v=0.69279
   * - ss_cold_bcs
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.1981, settle_ms=0.017628, late_ms=0.0076277, vce_max_v=0.69279
   * - ss_cold_bcs
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.1981, settle_ms=0.73723, late_ms=0, vce_max_v=0.69327
   * - ss_cold_bcs
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.1981, settle_ms=0.61539, late_ms=0, vce_max_v=0.69312
   * - ff_hot_wcs
     - startup
     - vdd=3.0
     - vref_v=1.2063, settle_ms=0.76873, late_ms=0, vce_max_v=0.4403
   * - ff_hot_wcs
     - startup
     - ramp=10u vdd=3.0
     - vref_v=1.2063, settle_ms=0.028692, late_ms=0.018692, vce_max_v=0.4404
   * - ff_hot_wcs
     - startup
     - ramp=10u vdd=3.6
     - vref_v=1.2063, settle_ms=0.024885, late_ms=0.014885, vce_max_v=0.4404
   * - ff_hot_wcs
     - startup
     - ramp=1m vdd=3.0
     - vref_v=1.2063, settle_ms=0.76873, late_ms=0, vce_max_v=0.4403
   * - ff_hot_wcs
     - startup
     - ramp=1m vdd=3.6
     - vref_v=1.2063, settle_ms=0.6406, late_ms=0, vce_max_v=0.4403
   * - ss_cold_high
     - wake
     - vdd=3.0
     - vref_v=1.2038, settle_ms=0.01668, vce_max_v=0.71068
   * - ss_cold_high
     - wake
     - vdd=3.6
     - vref_v=1.2038, settle_ms=0.013347, vce_max_v=0.72523
   * - ff_hot_low
     - wake
     - vdd=3.0
     - vref_v=1.1982, settle_ms=0.014378, vce_max_v=0.42892
   * - ff_hot_low
     - wake
     - vdd=3.6
     - vref_v=1.1982, settle_ms=0.01221, vce_max_v=0.42892
   * - ss_hot_low
     - wake
     - vdd=3.0
     - vref_v=1.2064, settle_ms=0.02245, vce_max_v=0.44034
   * - ss_hot_low
     - wake
     - vdd=3.6
     - vref_v=1.2064, settle_ms=0.019063, vce_max_v=0.44034
   * - ff_cold_high
     - wake
     - vdd=3.0
     - vref_v=1.1981, settle_ms=0.010641, vce_max_v=0.69284
   * - ff_cold_high
     - wake
     - vdd=3.6
     - vref_v=1.1981, settle_ms=0.0084702, vce_max_v=0.7017
   * - tt_wcs
     - wake
     - vdd=3.0
     - vref_v=1.2049, settle_ms=0.018087, vce_max_v=0.59728
   * - tt_wcs
     - wake
     - vdd=3.6
     - vref_v=1.2049, settle_ms=0.014909, vce_max_v=0.59728
   * - tt_bcs
     - wake
     - vdd=3.0
     - vref_v=1.1985, settle_ms=0.012953, vce_max_v=0.58866
   * - tt_bcs
     - wake
     - vdd=3.6
     - vref_v=1.1985, settle_ms=0.010623, vce_max_v=0.58866
   * - ss_cold_bcs
     - wake
     - vdd=3.0
     - vref_v=1.1981, settle_ms=0.012004, vce_max_v=0.69376
   * - ss_cold_bcs
     - wake
     - vdd=3.6
     - vref_v=1.1981, settle_ms=0.0096486, vce_max_v=0.70674
   * - ff_hot_wcs
     - wake
     - vdd=3.0
     - vref_v=1.2063, settle_ms=0.020284, vce_max_v=0.4404
   * - ff_hot_wcs
     - wake
     - vdd=3.6
     - vref_v=1.2063, settle_ms=0.017271, vce_max_v=0.4404
   * - ss_cold_high
     - seeded
     - -
     - pg_v=2.0707, vref_op_v=1.2038, vref_v=1.2038, moved_mv=0.0027223..0.0027282
   * - ff_hot_low
     - seeded
     - -
     - pg_v=1.1455, vref_op_v=1.1982, vref_v=1.1982, moved_mv=0.00011131..0.00012051
   * - ss_hot_low
     - seeded
     - -
     - pg_v=1.0685, vref_op_v=1.2064, vref_v=1.2064, moved_mv=0.0043896..0.0043954
   * - ff_cold_high
     - seeded
     - -
     - pg_v=2.1643, vref_op_v=1.1981, vref_v=1.1981, moved_mv=0.0017231..0.0017469
   * - tt_wcs
     - seeded
     - -
     - pg_v=1.6761, vref_op_v=1.2049, vref_v=1.2049, moved_mv=0.00089518..0.00090933
   * - tt_bcs
     - seeded
     - -
     - pg_v=1.6326, vref_op_v=1.1985, vref_v=1.1985, moved_mv=0.00030644..0.00031645
   * - ss_cold_bcs
     - seeded
     - -
     - pg_v=1.4376, vref_op_v=1.1981, vref_v=1.1981, moved_mv=0.00014415..0.00015964
   * - ff_hot_wcs
     - seeded
     - -
     - pg_v=1.8052, vref_op_v=1.2063, vref_v=1.2063, moved_mv=0.0026588..0.002673
   * - ss_cold_high
     - amp
     - -
     - vref_op_v=1.2038, sat_margin_mv=73.58, gain_db=97.8, offset_mv=0.01
   * - ff_hot_low
     - amp
     - -
     - vref_op_v=1.1982, sat_margin_mv=84.84, gain_db=99.03, offset_mv=-0.024
   * - ss_hot_low
     - amp
     - -
     - vref_op_v=1.2064, sat_margin_mv=77.82, gain_db=92.76, offset_mv=-0.003
   * - ff_cold_high
     - amp
     - -
     - vref_op_v=1.1981, sat_margin_mv=76.59, gain_db=101.31, offset_mv=0.008
   * - tt_wcs
     - amp
     - -
     - vref_op_v=1.2049, sat_margin_mv=94.01, gain_db=98.46, offset_mv=0.007
   * - tt_bcs
     - amp
     - -
     - vref_op_v=1.1985, sat_margin_mv=98.21, gain_db=100.02, offset_mv=0.006
   * - ss_cold_bcs
     - amp
     - -
     - vref_op_v=1.1981, sat_margin_mv=68.13, gain_db=99.44, offset_mv=0.006
   * - ff_hot_wcs
     - amp
     - -
     - vref_op_v=1.2063, sat_margin_mv=88.75, gain_db=118.44, offset_mv=-0.022
   * - ss_cold_high
     - loop_core
     - -
     - vref_op_v=1.2038, dc_gain_db=93.318, crossings=1, ugf_hz=69367..69367, phase_ugf=-111, pm_deg=68.995
   * - ff_hot_low
     - loop_core
     - -
     - vref_op_v=1.1982, dc_gain_db=93.319, crossings=1, ugf_hz=94548..94548, phase_ugf=-113.93, pm_deg=66.069
   * - ss_hot_low
     - loop_core
     - -
     - vref_op_v=1.2064, dc_gain_db=87.972, crossings=1, ugf_hz=65357..65357, phase_ugf=-111.03, pm_deg=68.975
   * - ff_cold_high
     - loop_core
     - -
     - vref_op_v=1.1981, dc_gain_db=96.624, crossings=1, ugf_hz=1.0013e+05..1.0013e+05, phase_ugf=-114.01, pm_deg=65.989
   * - tt_wcs
     - loop_core
     - -
     - vref_op_v=1.2049, dc_gain_db=93.888, crossings=1, ugf_hz=70523..70523, phase_ugf=-111.74, pm_deg=68.258
   * - tt_bcs
     - loop_core
     - -
     - vref_op_v=1.1985, dc_gain_db=95.036, crossings=1, ugf_hz=96284..96284, phase_ugf=-113.3, pm_deg=66.697
   * - ss_cold_bcs
     - loop_core
     - -
     - vref_op_v=1.1981, dc_gain_db=94.492, crossings=1, ugf_hz=94301..94301, phase_ugf=-112.5, pm_deg=67.497
   * - ff_hot_wcs
     - loop_core
     - -
     - vref_op_v=1.2063, dc_gain_db=110.74, crossings=1, ugf_hz=69328, phase_ugf=-112.35, pm_deg=67.646
   * - ss_cold_high
     - loop_buffer
     - cload=0
     - vref_op_v=1.2038, dc_gain_db=119.03, crossings=1, ugf_hz=8.7349e+05..8.7349e+05, phase_ugf=-97.682, pm_deg=82.318
   * - ss_cold_high
     - loop_buffer
     - cload=10p
     - vref_op_v=1.2038, dc_gain_db=119.03, crossings=1, ugf_hz=8.7259e+05..8.7259e+05, phase_ugf=-100.55, pm_deg=79.447
   * - ff_hot_low
     - loop_buffer
     - cload=0
     - vref_op_v=1.1982, dc_gain_db=90.004, crossings=1, ugf_hz=1.0624e+06..1.0624e+06, phase_ugf=-108.48, pm_deg=71.524
   * - ff_hot_low
     - loop_buffer
     - cload=10p
     - vref_op_v=1.1982, dc_gain_db=90.004, crossings=1, ugf_hz=1.0613e+06..1.0613e+06, phase_ugf=-111.55, pm_deg=68.453
   * - ss_hot_low
     - loop_buffer
     - cload=0
     - vref_op_v=1.2064, dc_gain_db=86.143, crossings=1, ugf_hz=7.8086e+05, phase_ugf=-98.605, pm_deg=81.395
   * - ss_hot_low
     - loop_buffer
     - cload=10p
     - vref_op_v=1.2064, dc_gain_db=86.143, crossings=1, ugf_hz=7.8012e+05..7.8012e+05, phase_ugf=-101.29, pm_deg=78.711
   * - ff_cold_high
     - loop_buffer
     - cload=0
     - vref_op_v=1.1981, dc_gain_db=117.84, crossings=1, ugf_hz=1.1641e+06..1.1641e+06, phase_ugf=-107.66, pm_deg=72.339
   * - ff_cold_high
     - loop_buffer
     - cload=10p
     - vref_op_v=1.1981, dc_gain_db=117.84, crossings=1, ugf_hz=1.1628e+06..1.1628e+06, phase_ugf=-110.89, pm_deg=69.109
   * - tt_wcs
     - loop_buffer
     - cload=0
     - vref_op_v=1.2049, dc_gain_db=116.15, crossings=1, ugf_hz=8.9376e+05..8.9376e+05, phase_ugf=-96.846, pm_deg=83.154
   * - tt_wcs
     - loop_buffer
     - cload=10p
     - vref_op_v=1.2049, dc_gain_db=116.15, crossings=1, ugf_hz=8.9271e+05..8.9272e+05, phase_ugf=-99.764, pm_deg=80.236
   * - tt_bcs
     - loop_buffer
     - cload=0
     - vref_op_v=1.1985, dc_gain_db=115.22, crossings=1, ugf_hz=1.1253e+06..1.1253e+06, phase_ugf=-106.74, pm_deg=73.257
   * - tt_bcs
     - loop_buffer
     - cload=10p
     - vref_op_v=1.1985, dc_gain_db=115.22, crossings=1, ugf_hz=1.124e+06..1.124e+06, phase_ugf=-109.93, pm_deg=70.07
   * - ss_cold_bcs
     - loop_buffer
     - cload=0
     - vref_op_v=1.1981, dc_gain_db=116.99, crossings=1, ugf_hz=1.095e+06..1.095e+06, phase_ugf=-108.08, pm_deg=71.921
   * - ss_cold_bcs
     - loop_buffer
     - cload=10p
     - vref_op_v=1.1981, dc_gain_db=116.99, crossings=1, ugf_hz=1.0938e+06..1.0938e+06, phase_ugf=-111.23, pm_deg=68.774
   * - ff_hot_wcs
     - loop_buffer
     - cload=0
     - vref_op_v=1.2063, dc_gain_db=103.68, crossings=1, ugf_hz=8.7057e+05..8.7057e+05, phase_ugf=-97.509, pm_deg=82.491
   * - ff_hot_wcs
     - loop_buffer
     - cload=10p
     - vref_op_v=1.2063, dc_gain_db=103.68, crossings=1, ugf_hz=8.6958e+05..8.6958e+05, phase_ugf=-100.41, pm_deg=79.588
   * - ss_cold_high
     - loop_ptrt
     - -
     - vref_op_v=1.2038, dc_gain_db=59.377, crossings=1, ugf_hz=1.3371e+06..1.3371e+06, phase_ugf=-113.8, pm_deg=66.199
   * - ff_hot_low
     - loop_ptrt
     - -
     - vref_op_v=1.1982, dc_gain_db=57.178, crossings=1, ugf_hz=1.9004e+06..1.9004e+06, phase_ugf=-119.39, pm_deg=60.608
   * - ss_hot_low
     - loop_ptrt
     - -
     - vref_op_v=1.2064, dc_gain_db=57.574, crossings=1, ugf_hz=1.3718e+06..1.3718e+06, phase_ugf=-114.9, pm_deg=65.1
   * - ff_cold_high
     - loop_ptrt
     - -
     - vref_op_v=1.1981, dc_gain_db=58.81, crossings=1, ugf_hz=1.8534e+06..1.8534e+06, phase_ugf=-118.69, pm_deg=61.309
   * - tt_wcs
     - loop_ptrt
     - -
     - vref_op_v=1.2049, dc_gain_db=58.963, crossings=1, ugf_hz=1.4322e+06..1.4322e+06, phase_ugf=-115.06, pm_deg=64.945
   * - tt_bcs
     - loop_ptrt
     - -
     - vref_op_v=1.1985, dc_gain_db=58.597, crossings=1, ugf_hz=1.8946e+06..1.8946e+06, phase_ugf=-118.6, pm_deg=61.395
   * - ss_cold_bcs
     - loop_ptrt
     - -
     - vref_op_v=1.1981, dc_gain_db=58.392, crossings=1, ugf_hz=1.7582e+06..1.7582e+06, phase_ugf=-117.45, pm_deg=62.554
   * - ff_hot_wcs
     - loop_ptrt
     - -
     - vref_op_v=1.2063, dc_gain_db=58.363, crossings=1, ugf_hz=1.4565e+06..1.4565e+06, phase_ugf=-116.1, pm_deg=63.903
   * - ss_cold_high
     - settle
     - -
     - vref_op_v=1.2038, dip_mv=463.65, t_us=0.38125
   * - ff_hot_low
     - settle
     - -
     - vref_op_v=1.1982, dip_mv=402.54, t_us=0.37052
   * - ss_hot_low
     - settle
     - -
     - vref_op_v=1.2064, dip_mv=413.38, t_us=0.47754
   * - ff_cold_high
     - settle
     - -
     - vref_op_v=1.1981, dip_mv=466.19, t_us=0.31526
   * - tt_wcs
     - settle
     - -
     - vref_op_v=1.2049, dip_mv=452.2, t_us=0.39054
   * - tt_bcs
     - settle
     - -
     - vref_op_v=1.1985, dip_mv=443.35, t_us=0.33701
   * - ss_cold_bcs
     - settle
     - -
     - vref_op_v=1.1981, dip_mv=439.25, t_us=0.33937
   * - ff_hot_wcs
     - settle
     - -
     - vref_op_v=1.2063, dip_mv=428.97, t_us=0.41857
   * - ss_cold_high
     - psrr
     - -
     - vref_op_v=1.2038, dc_db=102.59
   * - ff_hot_low
     - psrr
     - -
     - vref_op_v=1.1982, dc_db=95.737
   * - ss_hot_low
     - psrr
     - -
     - vref_op_v=1.2064, dc_db=95.447
   * - ff_cold_high
     - psrr
     - -
     - vref_op_v=1.1981, dc_db=105.1
   * - tt_wcs
     - psrr
     - -
     - vref_op_v=1.2049, dc_db=102
   * - tt_bcs
     - psrr
     - -
     - vref_op_v=1.1985, dc_db=103.09
   * - ss_cold_bcs
     - psrr
     - -
     - vref_op_v=1.1981, dc_db=103.63
   * - ff_hot_wcs
     - psrr
     - -
     - vref_op_v=1.2063, dc_db=95.475

Rows not met at the crossings
-----------------------------

Each line is the row as ``signoff sim`` printed it, with the worst case named. A row missed at several crossings is printed once.

- ``vref``: row vref_typical, missed on the schematic: 1.2064 V (at least 1.1952, at most 1.2048) at ss_hot_low; 8 values from 1.1981 to 1.2064, 3 outside (held at tt alone, so not a limit at a crossing)

Slow supply ramps
-----------------

The ramps of 10 ms and 100 ms to 3.0, 3.3 and 3.6 V run at the three corners by ``make ramps`` on the same extracted blocks, one ``signoff sim`` a ramp time, for example::

    signoff sim crossings/crossings.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at ramp=10m --at vdd=3.0,3.3,3.6 -j 2

The start-up bench starts each run from the all-zero state at VDD = 0 V (uic) and lets the time step follow the waveform up to 1 us, as on the ramps of CI. settle_ms counts from the start of the ramp, so on a slow ramp it lies inside the ramp itself. late_ms, the time VREF takes to settle after the ramp ends, is the start-up figure here. signoff sim also prints the rows held on a 1 ms ramp against the slow ramps, where startup_time, which counts from the start of the ramp, cannot be met.

.. list-table:: Ramps of 10 ms, log dated 2026-12-26
   :header-rows: 1
   :widths: 12 25 63

   * - Corner
     - Condition
     - Figures
   * - tt
     - ramp=10m vdd=3.0
     - vref_v=1.2007, settle_ms=8.9384, late_ms=0, vce_max_v=0.59186, vref_peak_v=1.2008
   * - tt
     - ramp=10m vdd=3.3
     - vref_v=1.2007, settle_ms=8.1254, late_ms=0, vce_max_v=0.59186, vref_peak_v=1.2008
   * - tt
     - ramp=10m vdd=3.6
     - vref_v=1.2007, settle_ms=7.4489, late_ms=0, vce_max_v=0.59186, vref_peak_v=1.2008
   * - ss_cold
     - ramp=10m vdd=3.0
     - vref_v=1.2038, settle_ms=8.7505, late_ms=0, vce_max_v=0.70057, vref_peak_v=1.2039
   * - ss_cold
     - ramp=10m vdd=3.3
     - vref_v=1.2038, settle_ms=7.9552, late_ms=0, vce_max_v=0.70057, vref_peak_v=1.2039
   * - ss_cold
     - ramp=10m vdd=3.6
     - vref_v=1.2038, settle_ms=7.2923, late_ms=0, vce_max_v=0.70057, vref_peak_v=1.2039
   * - ff_hot
     - ramp=10m vdd=3.0
     - vref_v=1.1981, settle_ms=9.3645, late_ms=0, vce_max_v=0.42872, vref_peak_v=1.1982
   * - ff_hot
     - ramp=10m vdd=3.3
     - vref_v=1.1982, settle_ms=8.5133, late_ms=0, vce_max_v=0.42872, vref_peak_v=1.1982
   * - ff_hot
     - ramp=10m vdd=3.6
     - vref_v=1.1982, settle_ms=7.8031, late_ms=0, vce_max_v=0.42872, vref_peak_v=1.1982

.. list-table:: Ramps of 100 ms, log dated 2026-12-26
   :header-rows: 1
   :widths: 12 25 63

   * - Corner
     - Condition
     - Figures
   * - tt
     - ramp=100m vdd=3.0
     - vref_v=1.2007, settle_ms=89.39, late_ms=0, vce_max_v=0.59186, vref_peak_v=1.2007
   * - tt
     - ramp=100m vdd=3.3
     - vref_v=1.2007, settle_ms=81.263, late_ms=0, vce_max_v=0.59186, vref_peak_v=1.2007
   * - tt
     - ramp=100m vdd=3.6
     - vref_v=1.2007, settle_ms=74.492, late_ms=0, vce_max_v=0.59186, vref_peak_v=1.2007
   * - ss_cold
     - ramp=100m vdd=3.0
     - vref_v=1.2038, settle_ms=87.513, late_ms=0, vce_max_v=0.70056, vref_peak_v=1.2038
   * - ss_cold
     - ramp=100m vdd=3.3
     - vref_v=1.2038, settle_ms=79.557, late_ms=0, vce_max_v=0.70056, vref_peak_v=1.2038
   * - ss_cold
     - ramp=100m vdd=3.6
     - vref_v=1.2038, settle_ms=72.928, late_ms=0, vce_max_v=0.70056, vref_peak_v=1.2038
   * - ff_hot
     - ramp=100m vdd=3.0
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0146681, timestep = 1.25e-18: trouble with xdut.xopen.xcore.x647:npn13g2_nx_vbic-instance q.xdut.xopen.xcore.x647.qnpn13g2, tran simulation(s) aborted and 1 more; see build/ramps/startup_100m/spec/startup/ff_hot_ramp_100m_vdd_3.0/run.log
   * - ff_hot
     - ramp=100m vdd=3.3
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0131812, timestep = 1.25e-18: trouble with xdut.xopen.xcore.x647:npn13g2_nx_vbic-instance q.xdut.xopen.xcore.x647.qnpn13g2, tran simulation(s) aborted and 1 more; see build/ramps/startup_100m/spec/startup/ff_hot_ramp_100m_vdd_3.3/run.log
   * - ff_hot
     - ramp=100m vdd=3.6
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0119063, timestep = 1.25e-18: trouble with xdut.xopen.xcore.x647:npn13g2_nx_vbic-instance q.xdut.xopen.xcore.x647.qnpn13g2, tran simulation(s) aborted and 1 more; see build/ramps/startup_100m/spec/startup/ff_hot_ramp_100m_vdd_3.6/run.log

Runs that stopped:

- ff_hot ramp=100m vdd=3.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0146681, timestep = 1.25e-18: trouble with xdut.xopen.xcore.x647:npn13g2_nx_vbic-instance q.xdut.xopen.xcore.x647.qnpn13g2. Cause: an extracted npn unit's self-heating node read NaN in ngspice's temperature limiting where the supply detector changes state, at VDD 0.43 to 0.44 V. Extraction keeps only Nx on each unit, so the units simulate with the card's self-heating (selft=1) where the schematic sets selft=0. The case is listed in ``signoff/pending``.
- ff_hot ramp=100m vdd=3.3: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0131812, timestep = 1.25e-18: trouble with xdut.xopen.xcore.x647:npn13g2_nx_vbic-instance q.xdut.xopen.xcore.x647.qnpn13g2. Cause: an extracted npn unit's self-heating node read NaN in ngspice's temperature limiting where the supply detector changes state, at VDD 0.43 to 0.44 V. Extraction keeps only Nx on each unit, so the units simulate with the card's self-heating (selft=1) where the schematic sets selft=0. The case is listed in ``signoff/pending``.
- ff_hot ramp=100m vdd=3.6: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0119063, timestep = 1.25e-18: trouble with xdut.xopen.xcore.x647:npn13g2_nx_vbic-instance q.xdut.xopen.xcore.x647.qnpn13g2. Cause: an extracted npn unit's self-heating node read NaN in ngspice's temperature limiting where the supply detector changes state, at VDD 0.43 to 0.44 V. Extraction keeps only Nx on each unit, so the units simulate with the card's self-heating (selft=1) where the schematic sets selft=0. The case is listed in ``signoff/pending``.

Runs not made with the current bench:

None.

Rows missed on the slow ramps, as printed (rows of a run that stopped are not measured):

- row startup_time, missed on the schematic: 9.36448 ms (at most 1.5) at ff_hot ramp=10m vdd=3.0; 9 values from 7.2923 to 9.3645, 9 outside
- row startup_time, missed on the schematic: 89.3901 ms (at most 1.5) at tt ramp=100m vdd=3.0; 6 values from 72.928 to 89.39, 6 outside
