SUMTRA 1.200 V bandgap reference
================================

SUMTRA is a trimmed 1.200 V bandgap reference for power-management chips on
IHP SG13G2. It runs from 3.0 to 3.6 V over -40 to 125 C on sg13_hv MOS and
npn13G2 bipolars, buffers its output for sampling loads, and also sources a
PTAT and a PTRT bias current. Delta-Vbe is raised by a resistor ratio before
it reaches the error amplifier, so the amplifier's offset and flicker noise
reach VREF with a weight of 1.69 V/V, about a sixth of the pair's 10.0 V/V
(model record on commit 40f0f9c, tt, 27 C).

Features
--------

The figures below are from the CI run named under Specification, with all
five blocks extracted from their layouts.

- 1.200 V at 27 C after one trim, within 0.15% on every mismatch sample
  simulated, with a 5-bit tap trim of 0.1% a step.
- Box drift after the trim of 11 to 16 ppm/C over -40 to 125 C at the
  three corners.
- 9.6 uV rms from 0.1 to 10 Hz at 125 C on the slow corner.
- Settles to 0.1% within 0.41 us at tt, ss_cold and ff_hot after a
  discharged 5 pF sampling capacitor is switched onto VREF, and more slowly
  at the slow corner at 125 C and 3.0 V. It is stable with 0 to 10 pF.
- 148 uA from the supply at 3.3 V and 27 C, 17 nA in shutdown at 125 C.
- PTAT current of 10 uA at 27 C and a PTRT current of 50 nA/C with its zero
  at -55 C, both sourcing from 0.3 V to VDD - 1.0 V.
- PTRT reading within 2.3 C from -40 to 125 C after one gain trim at 27 C
  at the three corners, and within 4 C on 29 of 30 mismatch samples at tt
  (4.14 C on the last, a miss of this stretch figure).
- Starts on supply ramps of 10 us and 1 ms with VREF never above
  1.224 V, and after SHDN is released. Ramps of 10 ms to 3.0, 3.3 and
  3.6 V start at every corner on the extracted core, and ramps of 100 ms
  at tt and ss_cold (``make ramps`` with the core and the error amplifier
  drawn, recorded in ``doc/crossings.rst``).
  The 100 ms ramps at the fast hot corner stop in the simulator near VDD
  0.44 V and are not shown.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     -
   * - VREF
     - output
     - 1.200 V
     - buffered reference, 0 to 10 pF plus switched sampling loads
   * - IPTAT
     - output, sourcing
     - 10.0 uA at 27 C
     - PTAT current, 0.3 V to VDD - 1.0 V
   * - IPTRT
     - output, sourcing
     - 50 nA/C, zero at -55 C
     - PTRT current, 0.3 V to VDD - 1.0 V
   * - SHDN
     - input
     - CMOS
     - high is shutdown: VREF is pulled to VSS and both currents are off
   * - TRIM[4:0]
     - input, static
     - CMOS
     - VREF tap, 0.1% a step, code 16 nominal
   * - ITRIM[4:0]
     - input, static
     - CMOS
     - PTRT gain trim, 1.04% a step, gain 0.80 to 1.11, code 16 nominal

``sym/sumtra.sym`` places SUMTRA in an xschem schematic, and its netlist
line calls the subcircuit ``sumtra`` of ``spice/sumtra.spice``.

Specification
-------------

Conditions are VDD 3.0 to 3.6 V and -40 to 125 C unless given, trim code 16
before trim, 5 pF on VREF and both current pins on NMOS diode loads. The
three columns are the corners tt (tt MOS, 3.3 V, 27 C, typical passives and
npn), ss_cold (ss, 3.0 V, -40 C, wcs) and ff_hot (ff, 3.6 V, 125 C, bcs).
Every figure is from the whole reference with all five blocks extracted
from their layouts and the wire loads of the drawn macro's routes, in the
spec check of the CI run on commit 7354ae1 (``signoff run
signoff/sumtra.toml``). Where a
cell covers two supplies or ramps, it gives the worst of their figures.
The model's agreement compares the model with the same extracted reference.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 11 11 11

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - VREF before trim
     - code 16
     - 1.1808 to 1.2192 V
     - 1.2007 V
     - 1.2038 V
     - 1.1982 V
   * - VREF sigma before trim
     - tt, 27 C, 30 mismatch samples
     - at most 0.4%
     - 0.312%
     -
     -
   * - VREF error after one trim at 27 C
     - tt, 30 mismatch samples
     - within 0.15%
     - -0.053 to +0.053%
     -
     -
   * - Drift after the 27 C trim, box method
     - -40 to 125 C
     - at most 40 ppm/C
     - 13.2 ppm/C
     - 16.4 ppm/C
     - 11.0 ppm/C
   * - Drift after the 27 C trim, 30 mismatch samples
     - tt
     - at most 40 ppm/C
     - 12.6 to 15.8 ppm/C
     -
     -
   * - Trim range, code 0 and code 31 against code 16
     - 27 C
     - at most -1.5%, at least +1.4%
     - -1.67%, +1.56%
     - -1.64%, +1.53%
     - -1.70%, +1.59%
   * - Noise, 0.1 to 10 Hz
     - ss_cold at 125 C, .noise
     - at most 25 uV rms
     -
     - 9.6 uV
     -
   * - DC supply rejection
     - VDD 3.0 to 3.6 V
     - at least 55 dB
     - 101.4 dB
     - 101.4 dB
     - 89.3 dB
   * - Settling to 0.1%
     - discharged 5 pF switched on by a kit NMOS
     - at most 2 us
     - 0.37 us
     - 0.40 us
     - 0.36 us
   * - Supply current
     - tt
     - at most 200 uA
     - 148.3 uA
     -
     -
   * - Start-up level, time to 0.5% and largest npn Vce
     - 1 ms ramp to 3.0 V, level 2 ms after the ramp
     - 1.176 to 1.224 V, at most 1.5 ms, at most 1.0 V
     - 1.2007 V, 0.89 ms, 0.59 V
     - 1.2038 V, 0.87 ms, 0.70 V
     - 1.1981 V, 0.94 ms, 0.43 V
   * - Largest VREF during start-up
     - ramps of 10 us and 1 ms to 3.0 and 3.6 V
     - at most 1.224 V
     - 1.2020 V
     - 1.2050 V
     - 1.2016 V
   * - Settling after the ramp ends
     - same ramps
     - at most 0.5 ms
     - 0.014 ms
     - 0.016 ms
     - 0.013 ms
   * - VREF after SHDN release, largest npn Vce
     - 3.0 and 3.6 V
     - 1.176 to 1.224 V, at most 1.0 V
     - 1.2007 V, 0.59 V
     - 1.2038 V, 0.72 V
     - 1.1981 V, 0.43 V
   * - VREF from seeded operating points
     - PG seeded at 0 to 1.2 V
     - 1.1808 to 1.2192 V
     - 1.2007 V
     - 1.2038 V
     - 1.1982 V
   * - Core loop phase margin
     - probe in the loop
     - at least 45 deg
     - 67.9 deg
     - 69.3 deg
     - 66.5 deg
   * - Buffer loop phase margin
     - 0 and 10 pF on VREF
     - at least 45 deg
     - 74.8, 71.8 deg
     - 78.1, 75.3 deg
     - 68.7, 65.5 deg
   * - PTRT V-to-I loop phase margin
     -
     - at least 45 deg
     - 62.8 deg
     - 65.5 deg
     - 59.8 deg
   * - Error amplifier, smallest vds - vdsat and DC gain
     - in the core's operating point
     - at least 50 mV, at least 80 dB
     - 88.1 mV, 98.2 dB
     - 58.6 mV, 96.8 dB
     - 84.4 mV, 108.4 dB
   * - Model against the extracted VREF
     - code 16, 12 points from -40 to 125 C
     - at most 0.5 mV
     - 0.036 mV
     - 0.101 mV
     - 0.022 mV
   * - PTRT reading error after one trim (stretch)
     - -40 to 125 C, pins at 0.3 V and VDD - 1.0 V
     - within 4 C
     - 2.2 C
     - 1.6 C
     - 1.5 C
   * - PTRT reading error, 30 mismatch samples (stretch)
     - tt
     - within 4 C
     - 0.96 to 4.14 C, 1 of 30 outside
     -
     -
   * - IPTAT at 0.3 V and VDD - 1.0 V against 1.0 V
     - 3.0 V supply
     - at most 1%
     - 0.53%
     - 0.47%
     - 0.62%
   * - Shutdown current (stretch)
     - ff_hot
     - at most 100 nA
     -
     -
     - 17.0 nA

Theory of operation
-------------------

A cascoded PMOS source (MP0, gate PG) feeds 2I into node T. Two matched
rppd strings split it: R4A runs from T to A, where Q1 (160 units of Nx = 1)
sits diode-connected, and R4B from T to B, the collector of Q2 (160 units
of Nx = 8). Q2 has its base on A and its emitters on R1. The error
amplifier holds B at A, so both branches carry I and I R1 = VT ln 8 plus
the base and leakage corrections.

The amplifier's offset Vos sets the branch currents apart by Vos / R4, so
delta-Vbe moves by Vos / G with G = I R4 / VT, which the model puts at
18.6 to 18.8 over the corners (``make model-record`` on 40f0f9c). Through R4A the same offset also moves the tap, and the model
puts its weight at VREF at 1.69. A plain two-diode cell of the same PTAT
weight would carry it at about 10.

VREF is the tap of R4A, VTAP = Vbe1 + I Rx(code), raised by the buffer's
1 + 3/20. The tap sits at 1.044 V at code 16 and 27 C on the typical
corner (model, ``make model-record`` on 40f0f9c), so the TRIM pins move the PTAT weight itself. A trim that brings
VREF to 1.200 V at 27 C therefore also restores the zero TC for errors of
PTAT origin (Is spread, R1 against R4).

The Python model in ``sumtra/model.py`` solves these equations with the
kit's devices measured by the model bench at each corner: Vbe of each
array against temperature and emitter current, beta, collector-substrate
leakage, the rppd units' coefficients, and each amplifier's offset, ratio
and noise on a fixture that holds that amplifier alone at the levels the
core gives it. It meets the extracted reference within 0.11 mV at every
corner, where the specification allows 0.5 mV. The error
budget and the trimmed Monte Carlo below are the model's, from
``make model-record`` (``doc/model.rst``).

.. list-table:: VREF sigma before trim, tt, 27 C (model, from 30 mismatch samples of each block)
   :header-rows: 1

   * - Source
     - Share
   * - npn pair, 160 + 160 units
     - 0.265%
   * - R4A against R4B
     - 0.121%
   * - Rx against R1
     - 0.176%
   * - error amplifier, on its own fixture
     - 0.056%
   * - buffer, on its own fixture
     - 0.046%
   * - root sum of squares
     - 0.348%

The same 30 samples of the whole reference read 0.296%, in the model record
made on commit 40f0f9c and in the CI run on that commit, and 0.312% in the
CI run on 7354ae1 with all five blocks drawn. The npn pair
dominates, and four times its units would bring the chance that a set of
30 samples reads above 0.4% from 12% to nil.

Typical curves
--------------

Every curve is drawn from the whole reference with the core and the error
amplifier extracted from their layouts as drawn before their redraw and the
start-up, buffer and PTRT blocks on the schematic, at trim code 16 unless a
trim is named, except the
model's curves, which say so. ``make curves`` (``scripts/curves.py``) and
``make model-record`` (``scripts/model_report.py``) generate the PNGs. The
model's curves were made on commit 40f0f9c. The curves of ``make curves``
were made on commits f1bc30a (supply rejection, start-up, settling) and
6474513 (PTRT), with the core and error amplifier layouts drawn before their
redraw, and were not made again.

.. figure:: vref_model.png

   VREF against temperature at tt, ss_cold and ff_hot: the extracted
   reference (points) and the model (lines), ``make model-record``.

.. figure:: trimmed_mc.png

   Error after the 27 C trim at 27 C and its largest value from -40 to
   125 C, model at tt, 10,000 samples, ``make model-record``.

.. figure:: noise_density.png

   VREF noise density at ss_cold and 125 C, the model's terms from
   ``.noise`` of the whole reference, ``make model-record``.

.. figure:: psrr_frequency.png

   Supply rejection against frequency with 5 pF on VREF, ``make curves``.

.. figure:: startup_ramp.png

   VREF on a 1 ms supply ramp to 3.0 V, ``make curves``.

.. figure:: settling.png

   VREF after a discharged 5 pF sampling capacitor is switched on,
   ``make curves``.

.. figure:: ptrt_temp.png

   IPTRT and IPTAT against temperature at tt after both trims, pins at
   1.0 V, ``make curves``.

Layout
------

SUMTRA is one hard macro of 274.4 by 676.0 um (185,421 um2 in LVS of the
CI run on 7354ae1), built from
source by ``make layout`` as ``build/layout/sumtra.gds`` with its LEF
abstract ``build/layout/sumtra.lef``. VDD and VSS arrive on TopMetal2 at the
top edge, and the other pins leave the left edge on Metal5, in the order of
the pin table counter-clockwise from the top-right corner. The LEF
obstructs every metal over the rest of the macro. The five blocks stand in
one column (start-up, PTRT cell, error amplifier, core, buffer from the
bottom), joined by a signal channel on the left in which a VSS shield
separates the pin lines from PG, PC and T, and fed by two TopMetal2 supply
straps. The supply drop from a pin to any block stays under 0.9 mV at
200 uA (computed from the drawn straps, stacks and runs at typical sheet
and cut values). The macro passes DRC in the kit's deck and LVS in
``signoff/macro.toml``, and its own rows run on the extracted macro.

The areas are those that LVS reported in the CI run on 7354ae1. The core
(59,879 um2) holds the 160
Q1 and 160 Q2 units in a common-centroid array inside a ring of dummies and
a contacted p+ guard ring with tie bars, no point of the array more than
21.3 um from a tie. R4A and R4B are interdigitated segment by segment in
three trim rows over the array and a unit row under it, wired alike with the
same metals and cut counts, and the tap tree sits over the trim rows. R1's
two units stand side by side under the E2 spine, and the array's ground
returns on a 4 um strap to the VSS pin beside it. The error amplifier
(34,458 um2) has its input pair cross-coupled over two rows filled out by
the ABBA sinks and mirror, and its 20 pF MIM array beside them. The buffer
(18,532 um2) holds RF and RG's 23 units in one row with RF in the middle
and a dummy at each end, its input pair cross-coupled and the Miller
capacitor beside the second stage. The PTRT cell (30,338 um2) holds its
mirror units in a point-symmetric array with dummies and R3's units in one
bank between dummies, and the start-up (13,933 um2) its resistor row and
both MIMs beside the MOS rows. Each block passes DRC in the kit's deck and
LVS in its own configuration. The wiring bench holds the VREF shift from the
core's and the divider's drawn path resistance (the computed resistances in
series with the extracted core and the buffer) to 1 mV.

.. figure:: sumtra_layout.png

   The macro, ``make sumtra-picture``.

.. figure:: core_layout.png

   Core layout, ``make core-picture``.

.. figure:: erramp_layout.png

   Error amplifier layout, ``make erramp-picture``.

.. figure:: buffer_layout.png

   Buffer layout, ``make buffer-picture``.

.. figure:: ptrt_layout.png

   PTRT cell layout, ``make ptrt-picture``.

.. figure:: startup_layout.png

   Start-up layout, ``make startup-picture``.
