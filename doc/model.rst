Model record
============

We keep a model of the core's equations beside the transistor benches, so that each source of
VREF error has a weight that can be checked by hand. ``scripts/model_report.py`` types this
record out from the runs of ``make model-record``: ``signoff sim signoff/sumtra.toml model`` at
tt, ss_cold and ff_hot, ``signoff sim signoff/sumtra.toml mismatch`` at tt over 30
mismatch samples, and the trim bench over as many samples at tt. The transistor figures come from the
whole reference with the core and the error amplifier extracted from their layouts and the other
blocks on the schematic, or from a fixture of one block, as named.

The runs were made on commit 40f0f9c.

Agreement
---------

VREF at code 16 against temperature, 12 points from -40 to 125 C, model
against the extracted reference. The model's npn and resistor parameters come from unit devices
of the kit, and its amplifier parameters from each amplifier on a bench of its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest gap
     - G = I R4 / VT at 27 C
     - VTAP at 27 C (model)
   * - tt
     - 0.037 mV
     - 18.71
     - 1.0443 V
   * - ss_cold
     - 0.102 mV
     - 18.63
     - 1.0479 V
   * - ff_hot
     - 0.023 mV
     - 18.79
     - 1.0423 V

Amplifiers on their own benches
-------------------------------

Each amplifier is simulated alone (``sumtra/fixtures.py``), the error amplifier as extracted, at
the levels that the core gives it in the reference at each temperature. The error amplifier's
INM sits at A and PG is held at its level, and the offset is the input at which the amplifier's
output current is zero, as in the loop. The buffer runs with its own loop closed and VTAP at its
level. The model takes the offset and the ratio from these benches. The reference's own
VB - VA and VREF / VTAP are kept as a check only. PG is also the gate of the error amplifier's
own tail and bias sources, so its output current moves with PG by tens of pA/V at most, of
either sign, and its bench gives no open-loop gain. The loop's gain is read by the amp bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset alone, 27 C
     - VB - VA in the reference, 27 C
     - Largest difference, -40 to 125 C
     - Buffer ratio alone, 27 C
     - VREF / VTAP in the reference
     - Node voltages against the reference
   * - tt
     - -0.35 uV
     - +7.21 uV
     - 8.2 uV
     - 1.149803
     - 1.149803
     - 0.002% / 0.001%
   * - ss_cold
     - -0.38 uV
     - +6.13 uV
     - 7.2 uV
     - 1.149814
     - 1.149814
     - 0.002% / 0.001%
   * - ff_hot
     - -0.38 uV
     - +7.96 uV
     - 18.9 uV
     - 1.149789
     - 1.149789
     - 0.004% / 0.001%

At tt the error amplifier's offset alone lies between -0.83 and -0.30 uV
from -40 to 125 C, while VB - VA in the reference moves from +7.93 to -7.29 uV.
The difference is a current on PG that the amplifier supplies in the loop and not on its bench.
At its transconductance (17.3 uS at 27 C) that is
+131 pA at 27 C and -108 pA at 125 C, drawn by the
blocks that PG drives, which the model does not hold. Through the offset weight below it moves
VREF by at most 0.014 mV, inside the agreement above.

Weight of the error amplifier's offset
--------------------------------------

The model gives the error amplifier's offset a weight of 1.69 V/V at VREF (tt, 27 C),
against 10.0 V/V for the pair's delta-Vbe, so the offset counts about
5.9 times less than an error of the same size in delta-Vbe, not G times
less. The offset sets I2 below I1 by Vos / R4, while the pair holds I2 R1 at VT ln(8 I1 / I2).
I1 therefore rises by (Vos / R4)(1 + 1 / ln 8) and reaches VTAP through Rx, as a delta-Vbe error
does through R1. The ratio of the two weights is about R4 / (R1 (1 + 1 / ln 8)) = G / (1 + ln 8).
The same weight carries the amplifier's flicker noise to VREF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset weight
     - Pair's delta-Vbe weight
     - Ratio
     - G
   * - tt
     - 1.687 V/V
     - 10.02 V/V
     - 5.9
     - 18.7
   * - ss_cold
     - 1.691 V/V
     - 10.00 V/V
     - 5.9
     - 18.6
   * - ff_hot
     - 1.685 V/V
     - 10.05 V/V
     - 6.0
     - 18.8

VREF sigma before trim, tt, 27 C
--------------------------------

Each source's sigma is read over the mismatch samples from a fixture of its own: the pair and
the strings instance by instance, and each amplifier alone at the reference's levels. Its
weight at VREF is the model's.

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma of the source
     - Weight at VREF
     - VREF sigma
   * - npn pair
     - 317.8 uV
     - 10.024 V/V
     - 0.265%
   * - error amplifier
     - 401.1 uV
     - 1.687 V/V
     - 0.056%
   * - buffer
     - 485.4 uV
     - 1.150 V/V
     - 0.046%
   * - R4A against R4B
     - 1780.2 ppm
     - 8.17 mV/%
     - 0.121%
   * - Rx against R1
     - 4055.2 ppm
     - 5.20 mV/%
     - 0.176%
   * - root sum of squares
     - 
     - 
     - 0.348%

The same 30 samples of the whole reference read a VREF sigma of 0.296%. In the
reference's own operating point the offsets read sigmas of 326.3 uV (error amplifier)
and 462.0 uV (buffer), each sample drawing other mismatch there than on the bench.

The pair is read at -40, 27 and 125 C. Its delta-Vbe mismatch regressed on the 27 C value is
0.768 and 1.354 per volt at -40 and 125 C, against 0.777 and 1.327 for a
mismatch that is PTAT, as a spread of Is makes it. The tap trim therefore takes most of it out of
the drift as well. The two resistor ratios share R4A (Rx is its lower part), and their sample
correlation is -0.16.

Trimmed Monte Carlo, tt
-----------------------

10000 parts drawn from the statistics above (seed 1), each trimmed at 27 C to the code
closest to 1.200 V. The pair's delta-Vbe is drawn at -40, 27 and 125 C with its sample
covariance and read between them along temperature, the two resistor ratios with theirs, and
the amplifiers' offsets on their own. VREF is the model's nominal curve at the chosen code plus
each term times its sensitivity at each temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
   * - Error at 27 C after trim, mean and 3 sigma
     - +0.0000% and 0.0906%
   * - Yield within 0.15% at 27 C
     - 100.00%
   * - Largest error over -40 to 125 C, median and 99.87th percentile
     - 0.1783% and 0.2897%
   * - Yield within 0.15% over -40 to 125 C
     - 28.45%
   * - Box drift after trim, median and 99.87th percentile
     - 12.5 and 17.5 ppm/C
   * - Trim codes used
     - 4 to 27

Drawn the same way but with the pair's mismatch held at its 27 C value at every temperature,
the parts read a box drift after trim of 14.0 ppm/C (median) and
35.4 ppm/C (99.87th percentile).

The model's parts taken 30 at a time (333 sets) give the spread of a set's lowest and
highest figure below (median, and 5th to 95th percentile), beside the trim bench over the
30 mismatch samples of the whole reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, sets of 30
     - Trim bench, 30 samples
   * - Lowest box drift after trim
     - 11.9 ppm/C (11.8 to 12.0 ppm/C)
     - 12.6 ppm/C
   * - Highest box drift after trim
     - 15.3 ppm/C (14.1 to 17.2 ppm/C)
     - 14.5 ppm/C
   * - Lowest error at 27 C after trim
     - -0.0499% (-0.0519 to -0.0419%)
     - -0.0525%
   * - Highest error at 27 C after trim
     - +0.0497% (+0.0424 to +0.0519%)
     - +0.0517%

Drift at code 16, tt
--------------------

Box drift of the model's VREF from -40 to 125 C, as simulated and with one term taken out at
a time. The substrate leakage and the base current both lift the hot end, against the
downward bend of Vbe there, so taking either out raises the drift.

.. list-table::
   :header-rows: 1

   * - Case
     - Box drift
   * - as simulated
     - 12.4 ppm/C
   * - without substrate leakage
     - 21.1 ppm/C
   * - without Q2 base current
     - 23.4 ppm/C
   * - without the error amplifier's offset
     - 12.4 ppm/C
   * - buffer at its ideal ratio
     - 13.1 ppm/C

Chance that 30 samples read a sigma above 0.4%
-----------------------------------------------

Sets of 30 parts drawn at the model's sigma (20000 sets, seed 1), and the same with one source
halved, which for the npn pair means four times the units.

.. list-table::
   :header-rows: 1

   * - Case
     - Sigma
     - Chance above 0.4%
   * - as designed
     - 0.348%
     - 11.52%
   * - npn pair halved
     - 0.262%
     - 0.00%
   * - error amplifier halved
     - 0.345%
     - 9.93%
   * - buffer halved
     - 0.346%
     - 10.38%
   * - R4A against R4B halved
     - 0.332%
     - 5.46%
   * - Rx against R1 halved
     - 0.313%
     - 1.66%

Noise, 0.1 to 10 Hz, ss_cold at 125 C
-------------------------------------

The core's and the other blocks' generators come from ``.noise`` of the whole reference, split
into K/f and white parts. Each amplifier's noise comes from ``.noise`` of its own bench, read at
its input (K from the 0.1 to 10 Hz integral, the white floor from the top decade up to 100 kHz),
and reaches VREF through the model's weight.

.. list-table::
   :header-rows: 1

   * - Term
     - At VREF
     - Weight
     - At its input
   * - core mos flicker
     - 0.030 uV
     - 1.000
     - 0.030 uV
   * - core mos white
     - 0.078 uV
     - 1.000
     - 0.078 uV
   * - core npn flicker
     - 0.632 uV
     - 1.000
     - 0.632 uV
   * - core npn white
     - 0.278 uV
     - 1.000
     - 0.278 uV
   * - core resistor flicker
     - 4.868 uV
     - 1.000
     - 4.868 uV
   * - core resistor white
     - 0.413 uV
     - 1.000
     - 0.413 uV
   * - other flicker
     - 0.004 uV
     - 1.000
     - 0.004 uV
   * - other white
     - 0.002 uV
     - 1.000
     - 0.002 uV
   * - erramp flicker
     - 6.902 uV
     - 1.689
     - 4.087 uV
   * - erramp white
     - 0.352 uV
     - 1.689
     - 0.209 uV
   * - buffer flicker
     - 4.547 uV
     - 1.150
     - 3.956 uV
   * - buffer white
     - 0.184 uV
     - 1.150
     - 0.160 uV
   * - total
     - 9.635 uV
     - 
     - 

``.noise`` of the whole reference reads 9.646 uV over the same band.
