Model record
============

Typed out by ``scripts/model_report.py`` from the runs of ``make model-record``:
``signoff sim signoff/sumtra.toml model`` at tt, ss_cold and ff_hot, and
``signoff sim signoff/sumtra.toml mismatch`` at tt over 30 mismatch samples.
The transistor figures come from the whole reference with the core and the error amplifier
extracted from their layouts and the other blocks on the schematic.

Agreement
---------

VREF at code 16 against temperature, 12 points from -40 to 125 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest gap, model against transistors
     - G = I R4 / VT at 27 C
     - VTAP at 27 C (model)
     - Offset weight at VREF
   * - tt
     - 0.050 mV
     - 18.71
     - 1.0443 V
     - 1.687
   * - ss_cold
     - 0.100 mV
     - 18.63
     - 1.0479 V
     - 1.691
   * - ff_hot
     - 0.042 mV
     - 18.79
     - 1.0423 V
     - 1.685

VREF sigma before trim, tt, 27 C
--------------------------------

Each source's sigma is read over the mismatch samples from its own fixture (the pair and
strings instance by instance) or, for the two amplifiers, in the reference's operating point.
Its weight at VREF is the model's.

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
     - 310.6 uV
     - 1.687 V/V
     - 0.044%
   * - buffer
     - 433.1 uV
     - 1.150 V/V
     - 0.041%
   * - R4A against R4B
     - 1780.4 ppm
     - 8.17 mV/%
     - 0.121%
   * - Rx against R1
     - 4055.2 ppm
     - 5.20 mV/%
     - 0.176%
   * - root sum of squares
     - 
     - 
     - 0.346%

The same 30 samples of the whole reference read a VREF sigma of 0.315%.

Trimmed Monte Carlo, tt
-----------------------

10000 samples drawn from the sigmas above (seed 1), each trimmed at 27 C to the code
closest to 1.200 V. The figures are the model's, from the nominal curve at each code plus each
term times its sensitivity at each temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
   * - Error at 27 C after trim, mean and 3 sigma
     - -0.0002% and 0.0907%
   * - Yield within 0.15% at 27 C
     - 100.00%
   * - Largest error over -40 to 125 C, median and 99.87th percentile
     - 0.1917% and 0.4419%
   * - Yield within 0.15% over -40 to 125 C
     - 23.61%
   * - Box drift after trim, median and 99.87th percentile
     - 14.0 and 34.9 ppm/C
   * - Trim codes used
     - 2 to 28

The trim bench over the same corner's 30 mismatch samples of the whole reference
read errors of -0.0500% to +0.0408% at 27 C after trim and box drifts of
12.5 to 15.1 ppm/C.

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
     - 12.3 ppm/C
   * - without substrate leakage
     - 21.3 ppm/C
   * - without Q2 base current
     - 23.3 ppm/C
   * - without the error amplifier's offset
     - 12.4 ppm/C
   * - buffer at its ideal ratio
     - 12.9 ppm/C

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
     - 0.346%
     - 10.32%
   * - npn pair halved
     - 0.258%
     - 0.00%
   * - error amplifier halved
     - 0.344%
     - 9.47%
   * - buffer halved
     - 0.344%
     - 9.54%
   * - R4A against R4B halved
     - 0.329%
     - 4.75%
   * - Rx against R1 halved
     - 0.310%
     - 1.37%

Noise, 0.1 to 10 Hz, ss_cold at 125 C
-------------------------------------

Each block's generators from ``.noise`` of the whole reference, split into K/f and white parts.
The amplifiers' terms are also given at their own inputs through the model's weights.

.. list-table::
   :header-rows: 1

   * - Term
     - At VREF
     - Weight
     - At its input
   * - buffer flicker
     - 4.551 uV
     - 1.150
     - 3.959 uV
   * - buffer white
     - 0.182 uV
     - 1.150
     - 0.159 uV
   * - core mos flicker
     - 0.014 uV
     - 1.000
     - 0.014 uV
   * - core mos white
     - 0.078 uV
     - 1.000
     - 0.078 uV
   * - core npn flicker
     - 0.634 uV
     - 1.000
     - 0.634 uV
   * - core npn white
     - 0.279 uV
     - 1.000
     - 0.279 uV
   * - core resistor flicker
     - 4.879 uV
     - 1.000
     - 4.879 uV
   * - core resistor white
     - 0.414 uV
     - 1.000
     - 0.414 uV
   * - erramp flicker
     - 6.927 uV
     - 1.689
     - 4.101 uV
   * - erramp white
     - 0.351 uV
     - 1.689
     - 0.208 uV
   * - other flicker
     - 0.004 uV
     - 1.000
     - 0.004 uV
   * - other white
     - 0.002 uV
     - 1.000
     - 0.002 uV
   * - total
     - 9.660 uV
     - 
     - 
