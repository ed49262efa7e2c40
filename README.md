# SUMTRA

SUMTRA is a 1.200 V bandgap reference IP for a power-management chip on IHP SG13G2. It runs from 3.0 to 3.6 V over -40 to 125 C on sg13_hv MOS with npn13G2 bipolars, and it also sources a PTAT and a PTRT bias current. Delta-Vbe of a 1x/8x npn pair is raised by a resistor ratio (G = I R4 / VT) before it reaches the error amplifier, so the amplifier's offset and flicker noise reach VREF divided by that gain. A Miller OTA with an NMOS source follower buffers the trimmed tap onto VREF, which drives sampling loads.

```
                 VDD
   +--------------+--------------------------------------------------+
   | startup --(pulls PG)--+                                          |
   |                       v                                          |
   | erramp ---PG---> core: MP0 -> T -> R4a/R4b -> Q1 (1x) | Q2 (8x) |
   |   ^  ^             |  |                          |               |
   |   |  +--- A <------+  +--- VTAP (tap of R4a) ---> buffer --> VREF
   |   +------ B <------+                                              |
   |                    +--- PG, T -> ptrt -> IPTAT, IPTRT             |
   | SHDN -> every block    TRIM[4:0] -> core    ITRIM[4:0] -> ptrt    |
   +-------------------------------------------------------------------+
```

Every current source is a copy of the core's degenerated PMOS MP0 through the gate line PG, so the reference has one self-biased loop, started by the start-up block. At code 16 and 27 C the tap sits at 1.0443 V at tt (1.0479 V at ss_cold and 1.0423 V at ff_hot), and the buffer gain of 1 + 3/20 brings it to 1.200 V. G is 18.7 at tt and 18.6 to 18.8 over the corners. Both are the model's figures from `make model-record` (see the Model section), whose parameters come from block benches of the kit's devices and whose VREF meets the extracted reference within 0.1 mV at every corner.

## Results

The figures below come from the whole reference with the core and the error amplifier extracted from their layouts and the start-up, buffer and PTRT blocks on the schematic with estimated wire loads, at trim code 16 unless a trim is named. Each is from the spec check of the CI run on a clean clone of commit 55a0ec7 (`signoff run signoff/sumtra.toml`, read from `build/signoff/sumtra/spec/values.csv` of that run), which runs each bench as `signoff sim signoff/sumtra.toml BENCH --corner CORNER` would, with 30 mismatch samples for the mismatch rows. Corner columns are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, wcs) and ff_hot (ff, 3.6 V, 125 C, bcs). Where a cell covers two supplies or ramps, it gives the worst of their figures.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VREF, code 16 | 1.1808 to 1.2192 V | 1.2007 V | 1.2038 V | 1.1982 V | vref |
| Largest npn Vce | at most 1.0 V | 0.59 V | 0.70 V | 0.43 V | vref |
| Drift after the 27 C trim, box method | at most 40 ppm/C | 13.2 | 16.4 | 11.0 | trim |
| Drift after the 27 C trim, 30 mismatch samples | at most 40 ppm/C | 12.5 to 15.9 | | | trim |
| Trim range, code 0 / code 31 | at most -1.5% / at least +1.4% | -1.67 / +1.56% | -1.64 / +1.53% | -1.70 / +1.59% | trim |
| VREF sigma before trim, 30 samples | at most 0.4% | 0.317% | | | vref |
| Error after one trim, 30 samples | within 0.15% | -0.051 to +0.052% | | | trim |
| Noise, 0.1 to 10 Hz, 125 C | at most 25 uV rms | | 9.6 uV (ss, 125 C) | | noise |
| DC supply rejection, 3.0 to 3.6 V | at least 55 dB | 102.4 dB | 102.4 dB | 89.5 dB | psrr |
| Settling to 0.1%, 5 pF switched on | at most 2 us | 0.35 us | 0.38 us | 0.34 us | settle |
| Supply current | at most 200 uA | 148.3 uA | | | idd |
| Start-up level, 2 ms after a 1 ms ramp to 3.0 V | 1.176 to 1.224 V | 1.2007 V | 1.2038 V | 1.1981 V | startup |
| Start-up time to 0.5% | at most 1.5 ms | 0.89 ms | 0.87 ms | 0.94 ms | startup |
| Largest npn Vce on the ramp | at most 1.0 V | 0.59 V | 0.70 V | 0.43 V | startup |
| Start-up level, ramps of 10 us and 1 ms to 3.0 and 3.6 V | 1.176 to 1.224 V | 1.2007 V | 1.2038 V | 1.1981 V | startup |
| Settling after the ramp ends, same four ramps | at most 0.5 ms | 0.014 ms | 0.016 ms | 0.013 ms | startup |
| Largest npn Vce, same four ramps | at most 1.0 V | 0.59 V | 0.71 V | 0.43 V | startup |
| Largest VREF during start-up, same four ramps | at most 1.224 V | 1.2022 V | 1.2050 V | 1.2021 V | startup |
| VREF from PG seeded at 0 to 1.2 V, five seeds | 1.1808 to 1.2192 V | 1.2007 V | 1.2038 V | 1.1982 V | seeded |
| VREF after SHDN release, 3.0 and 3.6 V | 1.176 to 1.224 V | 1.2007 V | 1.2038 V | 1.1981 V | wake |
| Largest npn Vce after SHDN release, 3.0 and 3.6 V | at most 1.0 V | 0.59 V | 0.72 V | 0.43 V | wake |
| Core loop phase margin (crossover) | at least 45 deg | 67.4 deg (82 kHz) | 68.9 deg (69 kHz) | 66.0 deg (94 kHz) | loop_core |
| Buffer loop phase margin, 0 / 10 pF | at least 45 deg | 77.8 / 74.8 deg | 81.3 / 78.4 deg | 71.5 / 68.3 deg | loop_buffer |
| PTRT V-to-I loop phase margin | at least 45 deg | 63.7 deg | 66.6 deg | 60.5 deg | loop_ptrt |
| Error amplifier, smallest vds - vdsat | at least 50 mV | 96.0 mV | 65.6 mV | 83.3 mV | amp |
| Error amplifier DC gain in the loop | at least 80 dB | 99.1 dB | 97.8 dB | 109.8 dB | amp |
| PTRT reading error after one trim (stretch) | within 4 C | 1.8 C | 1.6 C | 1.5 C | ptrt |
| PTRT reading error, 30 mismatch samples (stretch) | within 4 C | 0.58 to 3.73 C | | | ptrt |
| IPTAT at 0.3 V and VDD - 1.0 V against 1.0 V, 3.0 V supply | at most 1% | 0.53% | 0.47% | 0.62% | ptrt |
| Shutdown current (stretch) | at most 100 nA | | | 17.7 nA | shdn |
| Model against the extracted VREF, 12 temperatures | at most 0.5 mV | 0.050 mV | 0.100 mV | 0.042 mV | model |

The loops are measured by a two-run voltage and current probe with their loading in place. The start-up rows on the 10 us and 1 ms ramps step at most 0.1 us; the 100 ms ramp and each block's bench at the eight crossings of the ranges (slow and cold at high supply, fast and hot at low supply, and the rest) are too long for CI and are recorded, misses included, in `doc/crossings.rst`. On the 100 ms ramp to 3.0 V at ff_hot (`make ramps`, extracted core) the solver stops at VDD 0.44 V on an extracted npn unit, whose self-heating extraction keeps on, while the ramp to 3.6 V settles at 1.1982 V. The drawn blocks' own figures, from `signoff/core.toml` and `signoff/erramp.toml` in the same CI run, are in the Layout section, and `doc/datasheet.rst` gives the same figures with their conditions, the typical curves and the model's error budget.

The npn figures behind the drift budget come from the vbe bench, `make vbe`, on the kit's npn13G2 model (unit devices at the core's current, scaled to the 160-unit arrays). At tt, beta is 555 and 455 at 27 C and 381 and 322 at 125 C (Q1, Q2), and the collector-substrate leakage at 125 C is 13.6 nA (Q1 array) and 59.9 nA (Q2 array).

VREF against temperature at tt, code 16, from `make vref-temp` on the schematic:

![VREF against temperature](doc/vref_temp.png)

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The 100 ms ramp to 3.0 V at ff_hot is not shown on the extracted core, and the planted Q2 cell slip is not shown caught (below).

## Model

`sumtra/model.py` solves the core's equations for VREF against temperature: Vbe of each array against its emitter current, delta-Vbe across R1, both base currents and both arrays' collector-substrate leakage drawn from A and B, the loop holding B at A plus the error amplifier's offset, the tap on R4A, and the buffer's ratio. The model bench (`benches/model.py`, row model_agreement) reads its parameters at each corner from the kit's devices (one npn unit of each array at two currents, the two rppd segment sizes of the strings against temperature) and reads the two amplifiers in the reference's own operating point (the error amplifier's offset as VB - VA and the buffer's ratio as VREF / VTAP). It then compares the model with the extracted reference's VREF at code 16 at 12 temperatures from -40 to 125 C. It also splits `.noise` of the whole reference by block into flicker and white terms, with the amplifiers' terms referred to their inputs through the model's weights.

`make model-record` runs the model bench at the three corners, the mismatch bench (`benches/mismatch.py`: the pair and the strings instance by instance, and both amplifiers' offsets in the reference) and the trim bench over 30 mismatch samples, and types `doc/model.rst` and its plots from those runs. That file holds the agreement at each corner, the sigma budget, the drift shares, the trimmed-yield Monte Carlo and the noise terms. Its runs were made before the buffer's gate clamp went in. The model bench reads the same gaps in the CI run after it, and the whole reference's mismatch figures moved a little there (VREF sigma 0.317% against 0.315%, error after trim -0.051 to +0.052% against -0.050 to +0.041%). `doc/datasheet.rst` is the datasheet.

Two planted slips in the core's layout are faults on model_agreement in `signoff/sumtra.toml`. Tap 16 dropped on the node of tap 17 (`tests/faults/core_tap_slip.patch`) changes only wiring, and in the fault check of the CI run on 55a0ec7 the model bench on the patched copy read gaps of 1.65, 1.55 and 1.71 mV (tt, ss_cold, ff_hot; model against the extracted reference). One Q2 unit placed as the Nx = 1 cell (`tests/faults/core_q2_nx.patch`) read 2.08 mV (tt) and 2.41 mV (ss_cold) in the same run, but the patched core extracts as 1621 single-emitter npn devices and its run at ff_hot passed the 30-minute time-out, so that case stays in as a listed miss in `signoff/pending`.

## Typical curves

The curves below are drawn for the datasheet by `scripts/curves.py` from the runs of `make curves`, which runs each bench of `curves/curves.toml` through `signoff sim` with the core and the error amplifier extracted from their layouts and the start-up, buffer and PTRT blocks on the schematic. The PNGs are generated files, committed with their generator, and the curves behind them stay in `build/curves/`. Trim code 16 is used unless a trim is named.

- Supply rejection is VREF/VDD from 1 Hz to 10 MHz with the 5 pF load on VREF (`benches/curve_psrr.sp`).
- Start-up follows the 1 ms ramp from 0 to 3.0 V, at 3.0 V at every corner (`benches/curve_startup.sp`).
- Settling is VREF while the discharged 5 pF sampling capacitor is switched on, as in the settle bench (`benches/curve_settle.sp`).
- The PTRT and PTAT currents are at tt with both pins at 1.0 V, after the VREF and ITRIM searches of the ptrt bench. `benches/curve_ptrt.py` runs `benches/ptrt.py` and reads the curves back from the log of its temperature run.

The figures that the runs printed are below. Supply rejection, start-up and settling were run on the design of commit f1bc30a, with the buffer's gate clamp and the PTRT cell's R3 driven from T, and the PTRT curve on commit 6474513, whose only change to the simulated circuit is an R3 0.33% longer.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Supply rejection at 1 kHz | 71.0 dB | 70.1 dB | 71.2 dB | curve_psrr |
| Supply rejection at 100 kHz | 31.9 dB | 31.9 dB | 32.0 dB | curve_psrr |
| Start-up time to 0.5%, 1 ms ramp to 3.0 V | 0.89 ms | 0.87 ms | 0.94 ms | curve_startup |
| VREF dip when 5 pF is switched on | 444 mV | 442 mV | 417 mV | curve_settle |
| Settling to 0.1% after the switch closes | 0.35 us | 0.38 us | 0.34 us | curve_settle |
| VREF and ITRIM codes chosen | 15 and 15 | | | curve_ptrt |
| PTRT reading error after the trims | 1.8 C | | | curve_ptrt |

![Supply rejection against frequency](doc/psrr_frequency.png)

![Start-up on a 1 ms ramp](doc/startup_ramp.png)

![Settling after the sampling capacitor is switched on](doc/settling.png)

![PTRT and PTAT currents against temperature](doc/ptrt_temp.png)

## Layout

The core and the error amplifier are drawn in Magic by `layout/core.py` and `layout/erramp.py`, from the kit's device cells, and are signed off on their own by `signoff/core.toml` and `signoff/erramp.toml` (DRC in the kit's deck, LVS, extraction and one bench each). In `signoff/sumtra.toml` both blocks carry their layout, so every bench of the reference simulates the extracted core and error amplifier with the other three blocks on the schematic. The estimated wire loads stay only on the nets between blocks.

The areas are those that LVS reported in the CI run named in the Results section.

- The core (106,157 um²) holds the 160 Q1 and 160 Q2 units in a common-centroid array with a ring of dummies, each a kit npn13G2 cell. R4A and R4B are interdigitated segment by segment with dummies at both ends. R1 takes both ends of their row, so its centre matches theirs. MP0 with its cascode and the PC bias form one MOS row, and the trim tap tree sits over the tap segments.
- The error amplifier (56,873 um²) has its input pair cross-coupled over two rows, the fold sinks and the PMOS mirror as ABBA halves, and the 20 pF MIM array (16 plates of 28.6 um) beside the rows.

In the same CI run both blocks passed DRC in the kit's deck with no violation and LVS with every device matched (636 devices and 13 ports in the core, 107 devices and 6 ports in the error amplifier), and their own rows, simulated on the extracted block with the rest of the reference on the schematic, read: core VREF 1.1982 to 1.2038 V, trim range -1.64% / +1.53% at its narrowest, core loop phase margin 67.8 to 70.5 deg; error amplifier smallest vds - vdsat 65.6 mV and DC gain 98.0 dB, both at ss_cold. A planted layout slip (one Q2 unit drawn without its emitter via) is caught by LVS.

![Core layout](doc/core_layout.png)

![Error amplifier layout](doc/erramp_layout.png)

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | |
| VREF | output | 1.200 V | buffered reference, 0 to 10 pF plus switched sampling loads |
| IPTAT | output, sourcing | 10.0 uA at 27 C | PTAT current, 0.3 V to VDD - 1.0 V |
| IPTRT | output, sourcing | 50 nA/C, zero at -55 C | PTRT current, 0.3 V to VDD - 1.0 V |
| SHDN | input | CMOS | high is shutdown |
| TRIM[4:0] | input, static | CMOS | VREF tap, 0.1% a step, code 16 nominal |
| ITRIM[4:0] | input, static | CMOS | PTRT gain trim, 1.04% a step, gain 0.80 to 1.11, code 16 nominal |

## Sources

- `sch/` holds the five leaf blocks as xschem schematics on the kit's symbols, and the testbench of the symbol below. Each is typed out by its script in `scripts/schematic/`, which holds the sizes and the reason for each. `make schematics` types them again, and a test checks that the committed files match.
- `layout/core.py` and `layout/erramp.py` draw the core and the error amplifier in Magic from the kit's device cells, and write the GDS to `build/layout/` (`make layout`). No GDS is committed. `doc/core_layout.png` and `doc/erramp_layout.png` are generated from the built GDS by `make core-picture erramp-picture`.
- `sym/sumtra.sym` is the xschem symbol of the whole reference, for a chip's own schematic. Its netlist line calls `sumtra` in `spice/sumtra.spice` with the trim buses bit by bit in the subcircuit's port order, and `sch/sumtra_tb.sch` (typed out by `scripts/schematic/sumtra_tb.py`) places it as a chip would, at code 16 with a 5 pF load on VREF (`make testbench` writes the deck).
- `spice/sumtra.spice` is the hand-written top level, with estimated wire loads on the nets between blocks. `sumtra_open` leaves the three loops open (B and INP, A and INM, FB and FBIN, SENSE and SENSEIN, PGOUT and PG), so a testbench can break or probe one of them.
- `benches/` holds the ngspice decks and the Python command benches (trim, ptrt, amp). `sumtra/` holds the measurement code that they use. The loop benches measure each loop with a two-run voltage and current probe (`benches/probe.spice`) in a wire that every path of the loop passes through, so the loading on both sides stays in place.
- `signoff/sumtra.toml` is the sign-off configuration of the whole reference, and `signoff/sumtra.limits.toml` a copy of the locked limits, never edited. `signoff/core.toml` and `signoff/erramp.toml` sign off each drawn block on its own (DRC, LVS, extraction and one bench each).
- `crossings/crossings.toml` adds the crossing corners of the ranges for hand runs (`make crossings`), whose record is `doc/crossings.rst`.
- `curves/curves.toml` adds the benches of the typical curves (`benches/curve_*`) for hand runs. `make curves` runs them and draws `doc/psrr_frequency.png`, `doc/startup_ramp.png`, `doc/settling.png` and `doc/ptrt_temp.png` with `scripts/curves.py`.
- `doc/design_review.rst` holds the review findings and their coverage, and `doc/failures.rst` the design failures met on the way.

## Tools

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice 45, Python 3 with the packages listed in `requirements.txt`, and `signoff`, the sign-off command installed on the machine. `make test` and `make vref-temp` install with pip whichever of those packages fails to import. `signoff run signoff/sumtra.toml` runs every bench at every corner and mismatch sample and holds each figure to its limit. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

On a fresh machine, VREF against temperature at the typical corner is printed as a table by

    make vref-temp

and the tests run with

    make test

which also draws both layouts into `build/layout/` (`make layout`). Two sweeps are too long for CI and are run by hand, with their record in `doc/crossings.rst` (typed out by `python3 scripts/crossings_doc.py` from their logs):

    make ramps       # start-up on 100 ms supply ramps at tt, ss_cold and ff_hot
    make crossings   # each block's bench at the eight crossings of the ranges

`make -j3 crossings JOBS=2` runs three benches at a time with two ngspice runs each.

The typical curves are drawn again, from new runs, by

    make curves

which runs one bench at a time with two ngspice runs, and takes about 20 minutes. The model's record (`doc/model.rst` and its three plots) comes from

    make model-record

which runs the model bench at the three corners and the mismatch and trim benches over 30 mismatch samples at tt.

`.ci/run` installs what it uses (the Python packages from `requirements.txt`), runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. A run takes 87 to 103 minutes on 8 cores, far past the 30-minute aim. Most of it is the fault check, in which the Q2 cell slip runs into signoff's 30-minute time-out at ff_hot. The runs on clean clones so far, each on 8 cores with nothing else running (the last row's commit differs from the present one in the README, the datasheet and the wording of one row of `signoff/pending` alone):

| commit | `make test` | core, erramp | sumtra spec check | sumtra fault check | last line |
|---|---|---|---|---|---|
| 278bce3 | passed | SIGNOFF PASS | 28 of 30 (the trim bench found no operating point on one sample) | start-up fault caught, tap slip caught (1.65, 1.55 and 1.71 mV at tt, ss_cold and ff_hot), Q2 slip timed out at ff_hot | SIGNOFF FAIL, 103 min |
| 6474513 | passed | SIGNOFF PASS | 28 of 30 in 51 min (the wake bench found no operating point at ff_hot and 3.6 V) | stopped by hand | none |
| 6a280fc | 97 passed | SIGNOFF PASS | 30 of 30 in 52 min | start-up fault and tap slip caught, stopped in the Q2 slip at ff_hot | none |
| d69a21b | 97 passed | SIGNOFF PASS | 30 of 30 in 49 min | start-up fault caught, the tap slip's build failed on a temp file of the kit's PCell library, Q2 slip timed out at ff_hot | SIGNOFF FAIL, 87 min |
| 55a0ec7 | 98 passed | SIGNOFF PASS | 30 of 30 in 52 min | start-up fault caught, tap slip caught (1.55 to 1.71 mV), Q2 slip read 2.08 and 2.41 mV at tt and ss_cold and timed out at ff_hot | SIGNOFF OPEN (only the Q2 slip open), 90 min, exit 0 |

In the run on d69a21b the locked limits were compared and passed. The other clones had no `shared` folder beside them, so their lock check was not applicable. The solver changes of the trim and wake benches are recorded in Design failures, section Top level and benches, and the PCell library's temp file in section Layout.
