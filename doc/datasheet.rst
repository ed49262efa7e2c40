SUMTRA 1.200 V bandgap reference
================================

SUMTRA is a trimmed 1.200 V bandgap reference for power-management chips on
IHP SG13G2. It runs from 3.0 to 3.6 V over -40 to 125 C on sg13_hv MOS and
npn13G2 bipolars, buffers its output for sampling loads, and also sources a
PTAT and a PTRT bias current. Delta-Vbe is raised by a resistor ratio before
it reaches the error amplifier, so the amplifier's offset and flicker noise
reach VREF divided by that gain.

Features
--------

- 1.200 V at 27 C after one trim, within 0.15% on every mismatch sample
  simulated, with a 5-bit tap trim of 0.1% a step.
- Box drift after the trim of 11 to 16 ppm/C over -40 to 125 C at the
  three corners.
- 9.7 uV rms from 0.1 to 10 Hz at 125 C on the slow corner.
- Settles to 0.1% within 0.4 us after a discharged 5 pF sampling capacitor
  is switched onto VREF, and is stable with 0 to 10 pF.
- 149 uA from the supply at 3.3 V and 27 C, 17 nA in shutdown at 125 C.
- PTAT current of 10 uA at 27 C and a PTRT current of 50 nA/C with its zero
  at -55 C, both sourcing from 0.3 V to VDD - 1.0 V.
- Starts on supply ramps from 10 us to 1 ms (and to 100 ms outside the
  fast hot corner), and after SHDN is released.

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
     - PTRT gain trim, 0.75% a step, code 16 nominal

``sym/sumtra.sym`` places SUMTRA in an xschem schematic, and its netlist
line calls the subcircuit ``sumtra`` of ``spice/sumtra.spice``.

Theory of operation
-------------------

A cascoded PMOS source (MP0, gate PG) feeds 2I into node T. Two matched
rppd strings split it: R4A runs from T to A, where Q1 (160 units of Nx = 1)
sits diode-connected, and R4B from T to B, the collector of Q2 (160 units
of Nx = 8). Q2 has its base on A and its emitters on R1. The error
amplifier holds B at A, so both branches carry I and I R1 = VT ln 8 plus
the base and leakage corrections.

The amplifier's offset Vos sets the branch currents apart by Vos / R4, so
delta-Vbe moves by Vos / G with G = I R4 / VT, which is 18.6 to 18.8 over
the corners. Through R4A the same offset also moves the tap, and the model
puts its weight at VREF at 1.69. A plain two-diode cell of the same PTAT
weight would carry it at about 10.

VREF is the tap of R4A, VTAP = Vbe1 + I Rx(code), raised by the buffer's
1 + 3/20. The tap sits at 1.044 V at code 16 and 27 C on the typical
corner, so the TRIM pins move the PTAT weight itself. A trim that brings
VREF to 1.200 V at 27 C therefore also restores the zero TC for errors of
PTAT origin (Is spread, R1 against R4).

The Python model in ``sumtra/model.py`` solves these equations with the
kit's devices measured by the model bench at each corner: Vbe of each
array against temperature and emitter current, beta, collector-substrate
leakage, the rppd units' coefficients, and the amplifiers read in the
reference's own operating point. It meets the extracted reference within
0.1 mV at every corner, where the specification allows 0.5 mV. The error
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
   * - error amplifier
     - 0.044%
   * - buffer
     - 0.041%
   * - root sum of squares
     - 0.346%

The same 30 samples of the whole reference read 0.315%. The npn pair
dominates, and four times its units would bring the chance that a set of
30 samples reads above 0.4% from 10% to nil.

Typical curves
--------------

Every curve is drawn from the whole reference with the core and the error
amplifier extracted from their layouts and the start-up, buffer and PTRT
blocks on the schematic, at trim code 16 unless a trim is named, except the
model's curves, which say so. ``make curves`` (``scripts/curves.py``) and
``make model-record`` (``scripts/model_report.py``) generate the PNGs.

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

The core (106,157 um2) holds the 160 Q1 and 160 Q2 units in a
common-centroid array inside a ring of dummies, with R4A and R4B
interdigitated segment by segment and the tap tree over the tap segments.
The error amplifier (56,873 um2) has its input pair cross-coupled over two
rows and its 20 pF MIM array beside them. Both pass DRC in the kit's deck
and LVS in ``signoff/core.toml`` and ``signoff/erramp.toml``.

.. figure:: core_layout.png

   Core layout, ``make core-picture``.

.. figure:: erramp_layout.png

   Error amplifier layout, ``make erramp-picture``.
