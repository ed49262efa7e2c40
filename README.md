# SUMTRA

SUMTRA is a 1.200 V bandgap reference IP for a power-management chip on IHP SG13G2. It runs from 3.0 to 3.6 V over -40 to 125 C on sg13_hv MOS with npn13G2 bipolars, and it also sources a PTAT and a PTRT bias current. Delta-Vbe of a 1x/8x npn pair is raised by a resistor ratio (G = I R4 / VT) before it reaches the error amplifier. The model weighs the amplifier's offset and flicker noise at VREF at 1.69 V/V against 10.0 V/V for the pair's delta-Vbe (tt, 27 C, model record on 40f0f9c), so an offset counts about G / (1 + ln 8), or six times, less than a delta-Vbe error of the same size, not G times less: the offset sets the two branch currents apart by Vos / R4, and that difference reaches the tap through Rx as a delta-Vbe error does through R1 (`doc/model.rst`, section Weight of the error amplifier's offset). A Miller OTA with an NMOS source follower buffers the trimmed tap onto VREF, which drives sampling loads.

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

Every current source is a copy of the core's degenerated PMOS MP0 through the gate line PG, so the reference has one self-biased loop, started by the start-up block. At code 16 and 27 C the tap sits at 1.0443 V at tt (1.0479 V at ss_cold and 1.0423 V at ff_hot), and the buffer gain of 1 + 3/20 brings it to 1.200 V. G is 18.7 at tt and 18.6 to 18.8 over the corners. Both are the model's figures from `make model-record` on commit 40f0f9c (see the Model section), whose parameters come from block benches of the kit's devices and whose VREF meets the extracted reference within 0.11 mV at every corner.

## Results

The figures below come from the whole reference with all five blocks extracted from their layouts and the wire loads of the drawn macro's routes on the nets between them, at trim code 16 unless a trim is named. Each is from the spec check of the CI run on a clean clone of commit 7354ae1 (`signoff run signoff/sumtra.toml`, read from `build/signoff/sumtra/spec/values.csv` of that run), which runs each bench as `signoff sim signoff/sumtra.toml BENCH --corner CORNER` would, with 30 mismatch samples for the mismatch rows. Corner columns are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, wcs) and ff_hot (ff, 3.6 V, 125 C, bcs). Where a cell covers two supplies or ramps, it gives the worst of their figures.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VREF, code 16 | 1.1808 to 1.2192 V | 1.2007 V | 1.2038 V | 1.1982 V | vref |
| Largest npn Vce | at most 1.0 V | 0.59 V | 0.70 V | 0.43 V | vref |
| Drift after the 27 C trim, box method | at most 40 ppm/C | 13.2 | 16.4 | 11.0 | trim |
| Drift after the 27 C trim, 30 mismatch samples | at most 40 ppm/C | 12.6 to 15.8 | | | trim |
| Trim range, code 0 / code 31 | at most -1.5% / at least +1.4% | -1.67 / +1.56% | -1.64 / +1.53% | -1.70 / +1.59% | trim |
| VREF sigma before trim, 30 samples | at most 0.4% | 0.312% | | | vref |
| Error after one trim, 30 samples | within 0.15% | -0.053 to +0.053% | | | trim |
| Noise, 0.1 to 10 Hz, 125 C | at most 25 uV rms | | 9.6 uV (ss, 125 C) | | noise |
| DC supply rejection, 3.0 to 3.6 V | at least 55 dB | 101.4 dB | 101.4 dB | 89.3 dB | psrr |
| Settling to 0.1%, 5 pF switched on | at most 2 us | 0.37 us | 0.40 us | 0.36 us | settle |
| Supply current | at most 200 uA | 148.3 uA | | | idd |
| Start-up level, 2 ms after a 1 ms ramp to 3.0 V | 1.176 to 1.224 V | 1.2007 V | 1.2038 V | 1.1981 V | startup |
| Start-up time to 0.5% | at most 1.5 ms | 0.89 ms | 0.87 ms | 0.94 ms | startup |
| Largest npn Vce on the ramp | at most 1.0 V | 0.59 V | 0.70 V | 0.43 V | startup |
| Start-up level, ramps of 10 us and 1 ms to 3.0 and 3.6 V | 1.176 to 1.224 V | 1.2007 V | 1.2038 V | 1.1981 V | startup |
| Settling after the ramp ends, same four ramps | at most 0.5 ms | 0.014 ms | 0.016 ms | 0.013 ms | startup |
| Largest npn Vce, same four ramps | at most 1.0 V | 0.59 V | 0.71 V | 0.43 V | startup |
| Largest VREF during start-up, same four ramps | at most 1.224 V | 1.2020 V | 1.2050 V | 1.2016 V | startup |
| VREF from PG seeded at 0 to 1.2 V, five seeds | 1.1808 to 1.2192 V | 1.2007 V | 1.2038 V | 1.1982 V | seeded |
| VREF after SHDN release, 3.0 and 3.6 V | 1.176 to 1.224 V | 1.2007 V | 1.2038 V | 1.1981 V | wake |
| Largest npn Vce after SHDN release, 3.0 and 3.6 V | at most 1.0 V | 0.59 V | 0.72 V | 0.43 V | wake |
| Core loop phase margin | at least 45 deg | 67.9 deg | 69.3 deg | 66.5 deg | loop_core |
| Buffer loop phase margin, 0 / 10 pF | at least 45 deg | 74.8 / 71.8 deg | 78.1 / 75.3 deg | 68.7 / 65.5 deg | loop_buffer |
| PTRT V-to-I loop phase margin | at least 45 deg | 62.8 deg | 65.5 deg | 59.8 deg | loop_ptrt |
| Error amplifier, smallest vds - vdsat | at least 50 mV | 88.1 mV | 58.6 mV | 84.4 mV | amp |
| Error amplifier DC gain in the loop | at least 80 dB | 98.2 dB | 96.8 dB | 108.4 dB | amp |
| PTRT reading error after one trim (stretch) | within 4 C | 2.2 C | 1.6 C | 1.5 C | ptrt |
| PTRT reading error, 30 mismatch samples (stretch) | within 4 C | 0.96 to 4.14 C, 1 of 30 outside | | | ptrt |
| IPTAT at 0.3 V and VDD - 1.0 V against 1.0 V, 3.0 V supply | at most 1% | 0.53% | 0.47% | 0.62% | compliance |
| Shutdown current (stretch) | at most 100 nA | | | 17.0 nA | shdn |
| Model against the extracted VREF, 12 temperatures | at most 0.5 mV | 0.036 mV | 0.101 mV | 0.022 mV | model |
| Model against the extracted VREF at 27 C | at most 0.5 mV | 0.027 mV | 0.069 mV | 0.002 mV | model_point |

The PTRT reading misses its stretch limit on one of the 30 mismatch samples (sample 5, 4.14 C). In the CI run on 40f0f9c, with the start-up, buffer and PTRT cell on the schematic, the miss was sample 7 (4.49 C), which now reads 3.17 C, and in the run on 55a0ec7, before the core was redrawn, the samples read 0.58 to 3.73 C. The extracted blocks hold other device lists than their schematics (dummies, split fingers and units), so the same seeds fall on other devices, and whether the drawn PTRT cell or the new draw moves sample 5 was not run. The miss is listed in `signoff/pending`.

The loops are measured by a two-run voltage and current probe with their loading in place. The start-up runs start from the zero state and step at most 1 us. The 10 ms and 100 ms ramps and each block's bench at the eight crossings of the ranges (slow and cold at high supply, fast and hot at low supply, and the rest) are too long for CI and are recorded, misses included, in `doc/crossings.rst`. In hand runs of `make ramps` on the design of 40f0f9c (extracted core and error amplifier, the other blocks on the schematic; not run again with five blocks drawn), the nine 10 ms ramps to 3.0, 3.3 and 3.6 V start and settle at 1.1981 to 1.2038 V at every corner. The six 100 ms ramps at tt and ss_cold settle at 1.2007 and 1.2038 V with no late settling, in about 40 minutes of one core each. The three 100 ms ramps at ff_hot stop in the solver at VDD 0.43 to 0.44 V, where the supply detector changes state, after ngspice reports a NaN in an extracted npn unit's self-heating. The drawn blocks' and the macro's own figures, from their configurations in the same CI run, are in the Layout section, and `doc/datasheet.rst` gives the same figures with their conditions, the typical curves and the model's error budget.

The npn figures behind the drift budget come from the vbe bench, `make vbe` run again on commit 5ab6094, on the kit's npn13G2 model alone (unit devices at the core's current, scaled to the 160-unit arrays). At tt, beta is 555 and 455 at 27 C and 381 and 322 at 125 C (Q1, Q2), and the collector-substrate leakage at 125 C is 13.6 nA (Q1 array) and 59.9 nA (Q2 array).

VREF against temperature at tt, code 16, from `python3 scripts/vref_temp.py doc/vref_temp.png` on commit 5ab6094 (the schematic of every block, unchanged since 40f0f9c):

![VREF against temperature](doc/vref_temp.png)

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The 100 ms ramps at ff_hot are not shown on the extracted core, and the slow ramps and the crossings were not run again with five blocks drawn.

## Model

`sumtra/model.py` solves the core's equations for VREF against temperature: Vbe of each array against its emitter current, delta-Vbe across R1, both base currents and both arrays' collector-substrate leakage drawn from A and B, the loop holding B at A plus the error amplifier's offset, the tap on R4A, and the buffer's ratio. The model bench (`benches/model.py`, row model_agreement) reads its parameters at each corner from benches of the blocks alone: one npn unit of each array at two currents, the two rppd segment sizes of the strings against temperature, and each amplifier on a fixture of its own (`sumtra/fixtures.py`). The error amplifier's fixture is the extracted cell with INM at A and PG and PC at the reference's levels, and gives the offset as the input at which its output current is zero. The buffer's fixture closes its own loop with VTAP at its level and gives the ratio VREF / VTAP. Both give their input-referred flicker and white noise from `.noise`. The bench then compares the model with the extracted reference's VREF at code 16 at 12 temperatures from -40 to 125 C. The reference's own VB - VA and VREF / VTAP are printed beside the fixtures' figures as a check and feed nothing. The bench also splits `.noise` of the whole reference by block. `model_point` is the same comparison at 27 C alone (row model_point_agreement), short enough for the fault check.

`make model-record` runs the model bench at the three corners, the mismatch bench (`benches/mismatch.py`: the pair at -40, 27 and 125 C, the strings instance by instance, and both amplifiers' offsets from their fixtures) and the trim bench over 30 mismatch samples, and types `doc/model.rst` and its plots from those runs. That file holds the agreement at each corner, the offset weight, the sigma budget, the drift shares, the trimmed-yield Monte Carlo (the pair's mismatch drawn with its measured temperature law and the resistor ratios with their sample covariance, beside the 30-sample trim run) and the noise terms. The file names the commits its runs were made on. `doc/datasheet.rst` is the datasheet.

Two planted slips in the core's layout are faults on model_point_agreement in `signoff/sumtra.toml`. Tap 16 dropped on the node of tap 17 (`tests/faults/core_tap_slip.patch`) changes only wiring, and one Q2 unit placed as the Nx = 1 cell (`tests/faults/core_q2_nx.patch`) leaves the Q2 array 1273 emitters where the model holds 1280. signoff regroups that array's emitters into single-emitter devices, on which the whole model bench passed signoff's 30-minute time-out at ff_hot in earlier CI runs (in a hand run its reference sweep took 3 minutes there, and its `.noise` run of the whole reference was still going at 30), so both slips are aimed at the short bench. In the fault check of the CI run on 40f0f9c the patched copies read gaps of 1.40, 1.43 and 1.39 mV (Q2 cell slip) and 1.22, 1.16 and 1.27 mV (tap slip) at tt, ss_cold and ff_hot, against 0.029, 0.070 and 0.004 mV on the clean core, so both are caught, and the whole fault check with the start-up fault took 131 s. In the CI run on 7354ae1, where the start-up fault sits in `signoff/startup.toml`, the two slips read the same gaps and the fault check took 59 s.

## Typical curves

The curves below are drawn for the datasheet by `scripts/curves.py` from the runs of `make curves`, which runs each bench of `curves/curves.toml` through `signoff sim` on the blocks as `signoff/sumtra.toml` simulates them, which `curves/curves.toml` includes (all five extracted since the start-up, buffer and PTRT cell were drawn). The PNGs are generated files, committed with their generator, and the curves behind them stay in `build/curves/`. Trim code 16 is used unless a trim is named.

- Supply rejection is VREF/VDD from 1 Hz to 10 MHz with the 5 pF load on VREF (`benches/curve_psrr.sp`).
- Start-up follows the 1 ms ramp from 0 to 3.0 V, at 3.0 V at every corner (`benches/curve_startup.sp`).
- Settling is VREF while the discharged 5 pF sampling capacitor is switched on, as in the settle bench (`benches/curve_settle.sp`).
- The PTRT and PTAT currents are at tt with both pins at 1.0 V, after the ITRIM search of the ptrt bench, which now reads at VREF code 16. The committed curve's run, on commit 6474513, searched the VREF code first (15), which moves no current in the core. `benches/curve_ptrt.py` runs `benches/ptrt.py` and reads the curves back from the log of its temperature run.

The figures that the runs printed are below. They come from the layouts of the core and the error amplifier as drawn before their redraw, with the other three blocks on the schematic, and were not made again after those blocks were drawn. Supply rejection, start-up and settling were run on the design of commit f1bc30a, with the buffer's gate clamp and the PTRT cell's R3 driven from T, and the PTRT curve on commit 6474513, whose only change to the simulated circuit is an R3 0.33% longer.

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

The five blocks are drawn in Magic by `layout/startup.py`, `layout/core.py`, `layout/erramp.py`, `layout/buffer.py` and `layout/ptrt.py`, from the kit's device cells. Every script draws through `layout/draw.py`, which holds the few shared steps (a rectangle, a via stack, a wire, a kit cell generated or placed, a label, the Magic run, the EXTBlock layer over rppd, the picture and the kit's sheet and cut resistances); placement and routes are typed out in each script. Each block is signed off on its own by `signoff/BLOCK.toml` (DRC in the kit's deck, LVS, extraction and the block's own rows, each on the extracted block with the other four on the schematic). In `signoff/sumtra.toml` all five carry their layout, so every bench of the reference simulates five extracted blocks.

`layout/sumtra.py` places the five blocks in one cell and joins them with routes of its own, and writes the macro's GDS and its LEF abstract (`build/layout/sumtra.gds` and `sumtra.lef`). `signoff/macro.toml` signs the macro off as the cell sumtra against `spice/sumtra.spice` without its wire loads and the five blocks' netlists (typed out by `scripts/macro_netlist.py`), with its own rows on the extracted macro. The wire loads that `spice/sumtra.spice` keeps on the nets between blocks are now the extracted macro's capacitance on each net less its blocks' own (`scripts/wire_loads.py`, on the macro of 17840d1):

| Net | PG | PC | T | A | B | VTAP |
|---|---|---|---|---|---|---|
| Wire load, fF | 114.9 | 139.4 | 74.4 | 6.5 | 7.7 | 0.7 |

The joins of FB to FBIN and of SENSE to SENSEIN inside the macro add less than 1 fF, so those nets carry none.

### The macro

```
  VSS  VDD                                   top edge: VDD, VSS on TopMetal2
  +-+---+-+----------------------------------+
  | |   | | buffer                VREF pad   |  VREF
  | |   | |---------------VTAP-------------- |  IPTAT, IPTRT, SHDN
  | | c | | core (npn array, trim rows,      |  TRIM4 .. TRIM0 at the core's pads
  | | h | |   tap tree)                      |  ITRIM4 .. ITRIM0
  | | a | |--- T PG PC VDD VSS B A ----------|
  | | n | | error amplifier                  |
  | | n | |--- VSS VDD PC -------------------|
  | | e | | PTRT cell                        |
  | | l | |----------------------------------|
  | |   | | start-up                         |
  +-+---+-+----------------------------------+
   left edge: the other pins on Metal5, in the order of the pin table
```

The blocks stand in one column with their left edges aligned: the start-up at the bottom, farthest from the npn array, then the PTRT cell, the error amplifier under the core's A and B, the core, and the buffer over the core's VTAP pad. The macro is 274.4 by 676.0 um (185,421 um² as LVS reported it in the CI run on 7354ae1), 1.18 times the blocks' sum of 157,139 um² in the same run.

- **Signal channel.** Twelve Metal4 tracks at 0.8 um pitch run up the left side. The pin lines (IPTAT, IPTRT, ITRIM4 to ITRIM0, SHDN) take the outer tracks, then a VSS shield, then T, PC and PG on the inner tracks, so the nets between blocks run away from the macro's edge and the shield stands between them and every pin line. Every other block reaches the channel from Metal4 pads on its left edge through Metal5 stubs. The TRIM lines run straight from the edge to the core's pads, crossing the inner tracks at right angles on Metal5, and SHDN's stubs cross them the same way at its three blocks.
- **Gaps.** Under the core, Metal5 risers drop T, PG, PC, VDD, VSS (the array's ground), A and B onto Metal4 tracks in the gap. B runs 13.5 um and A under 1 um there to the amplifier's inputs, which rise to meet them. The amplifier's PG leaves its capacitor plates upward, and its VDD, VSS and PC drop into the gap below it. VTAP crosses the 5 um gap from the core's top edge to the buffer's bottom pad.
- **Supplies.** VDD and VSS come down two 3 um TopMetal2 straps over the channel, 5 um apart (TM2.bR). The other blocks' supply pads on their right edges rise to TopMetal2 beside the block and reach the straps by 2.4 um fingers over the block, VSS passing under the VDD strap on TopMetal1. The core's and the amplifier's supplies reach them through the gaps. With the blocks' budget currents scaled up to the specification's 200 uA and the whole of it flowing down each strap, the largest drop from the pin to a block's tap is 0.86 mV on VSS and 0.70 mV on VDD (stacks, runs, fingers and straps at the kit's typical sheet and cut values, computed by `layout/sumtra.py`).
- **Pins.** VDD and VSS end at the top edge on TopMetal2, and the other pins leave the left edge on Metal5, so that the pins read in the order of the pin table counter-clockwise from the top-right corner. The LEF gives the size, each pin on its own metal, and obstructions over the rest (every metal over the whole macro except the pins' strip of Metal5 at the left edge and of TopMetal2 at the top). `tests/test_macro.py` checks the area, the drop, the pin order and the LEF's pins in the built macro.

![Macro layout](doc/sumtra_layout.png)

### The blocks

The areas are those that LVS reported in the CI run named in the Results section.

- The start-up (13,933 um², 237.9 by 58.6 um) lays its 22 rppd segments (RLIM, RRA and RRB) on their side in one row on the left, above the two 0.5u/100u loads of the sense branch along the bottom. The other devices form one NMOS and two PMOS rows, each with a channel of Metal4 tracks above it, joined by Metal5 trunks, and CS and CLOW stand right of the upper PMOS row. The devices of l = 50 and 100 um are single kit devices, which LVS reads as one device each at the schematic's sizes.
- The PTRT cell (30,338 um², 230.7 by 131.5 um) holds its 55 mirror units (1u/8u, three of them 0.5u/8u) in a five-row array with a dummy at each end of every row, point-symmetric about its centre except for the trim's single units, because one row of 10.2 um cells would be 675 um long. The OTA's input pair is cross-coupled as ABBA over BAAB, and MPD and MPO share one row, ABBA BAAB between dummies, beside their cascodes. R3's twenty units stand in one bank between two dummies. RS3 (rsil, 430 um) is folded into six 71.67 um segments, which LVS merges into one rsil of 430.02 um. The 154 um units of the PTAT copies and of the OTA's bias are drawn as two segments of 76.865 um each, which gives back the unit's resistance with the two extra heads. The capacitor is four 19.975 um units over the resistor banks, which keep the capacitance of one 40 um plate with the edge term.
- The error amplifier (34,458 um²) has its input pair cross-coupled over two rows, the fold sinks and the PMOS mirror as ABBA halves filling out those rows, the nine degeneration strings in a row under them, and the 20 pF MIM array (16 plates of 28.6 um) beside the rows. Matched pins take the same path of cuts and metals, which `tests/test_erramp_layout.py` checks in the built GDS.
- The core (59,879 um²) holds the 160 Q1 and 160 Q2 units in a common-centroid array with a ring of dummies, each a kit npn13G2 cell, inside a contacted p+ guard ring on VSS with three tie bars across the array. No point of the array lies more than 21.3 um from a tie, and `layout/core.py` stops when that passes 25 um or when either centroid leaves the array centre. The trim segments of R4A and R4B run in three rows over the array and the unit segments in a row under it, interdigitated segment by segment with dummies at both ends of every row, and the tap tree sits over the trim rows. MP0 with its cascode and the PC bias form one MOS row under the array, with the degeneration resistors beside the array's spines.
- The buffer (18,532 um², 226 by 82 um) has its input pair cross-coupled over two rows on one TAIL well (MINP and MINM as P M M P over M P P M) and the load pair MLOADO and MLOADD side by side under them, with their 77 um degeneration segments beside. The divider row lies under the Miller capacitor (four 22.47 um MIM units, which hold the single 45 um plate's area and edge capacitance), with RZ beside it and the second stage MCS, the follower, the shutdown switches and the 16 sinks to the right. RF takes the middle three of the divider's 23 units and RG the rest, with a tied dummy at each end, so both centroids sit on the row's centre, and every link joins two heads on Metal2 through the heads' own two Via1 cuts. The follower's VREF and VDD run on 2 um Metal4 and Metal5.

A cap_cmim plate is at most 30 um, so the buffer's and the PTRT cell's compensation capacitors are four units each in the schematic as well (CC[3:0]).

### Sign-off of the blocks and the macro

Each configuration ended SIGNOFF PASS in the CI run named in the Results section, with no violation in the kit's DRC deck and every device and port matched by LVS. Each row is simulated on the extracted block with the other four blocks on the schematic, or on the extracted macro, and the ranges are over tt, ss_cold and ff_hot.

| Configuration | LVS | Rows | Fault |
|---|---|---|---|
| `signoff/startup.toml` | 61 devices, 4 ports | VREF 2 ms after a 10 us ramp 1.1982 to 1.2038 V | the sink switch's gate drawn on SHDN (VREF at most 3.7 mV, dead), caught by that row; the same slip in the schematic alone, caught by LVS |
| `signoff/core.toml` | 636 devices, 13 ports | VREF 1.1982 to 1.2038 V, trim range -1.64 / +1.53% at its narrowest, core loop margin 67.7 to 70.4 deg, wiring shift 0.19 to 0.37 mV | a Q2 unit without its emitter via, caught by LVS |
| `signoff/erramp.toml` | 107 devices, 6 ports | smallest vds - vdsat 58.6 mV and DC gain 98.0 dB, both at ss_cold | |
| `signoff/buffer.toml` | 76 devices, 9 ports | loop margin with 10 pF 64.5 to 74.4 deg, VREF / VTAP -0.046 to -0.010% from 1 + 3/20 | one RG unit shorted by a strap, +0.64 to +0.68%, caught by the gain row |
| `signoff/ptrt.toml` | 119 devices, 14 ports | V-to-I loop margin 59.1 to 65.0 deg, IPTAT at 27 C 9.10 to 11.12 uA, IPTRT at 27 C 3.76 to 4.63 uA | |
| `signoff/macro.toml` | 999 devices, 16 ports | VREF 1.1982 to 1.2038 V, buffer loop margin with 10 pF 65.2 to 74.9 deg, DC supply rejection 89.3 to 101.5 dB, supply current 148.3 uA at tt | |

The macro's LEF passed signoff's LEF check (size, each pin on its own net's metal, all metal under a pin or an obstruction). The buffer's divider enters the wiring row, which reads the core's and the divider's drawn resistance together: 0.25, 0.19 and 0.37 mV at tt, ss_cold and ff_hot, of which the divider alone gives 0.06 to 0.13 mV (a hand run of `signoff sim signoff/core.toml wiring` on the buffer's first layout, whose divider is the one drawn now).

### Wiring of the precision paths

The strings R4A and R4B are wired alike: every link on Metal2, two rows of Via1 cuts on every head, and the same metals and four cuts a via on every jumper and end route of both. R1's two units stand side by side under the E2 spine on 2 um straps, and the array's ground returns on a 4 um Metal4 spine to the VSS pin beside the array, which the MOS row's and the tree's ground joins only at the pin. The signed-off extraction holds capacitance only, so `layout/core.py` and `layout/buffer.py` compute each precision path's interconnect resistance from what they draw (lengths, widths and cut counts at the sheet and cut resistances of the kit's Magic extraction file) and write it to `build/layout/core_wiring.json` and `buffer_wiring.json`. As built on 7354ae1:

| Path | Typical | High cut and sheet resistance |
|---|---|---|
| R4A, A to tap 16 | 193.3 Ohm | 365.6 Ohm |
| R4A, tap 16 to T | 62.8 Ohm | 120.6 Ohm |
| R4B, B to T | 256.9 Ohm | 487.1 Ohm |
| R1, E2 to VSS | 20.9 Ohm | 43.7 Ohm |
| Array ground to the VSS pin | 2.3 Ohm | 2.9 Ohm |
| RF, VREF to the FB tap | 37.1 Ohm | 77.6 Ohm |
| RG, FB tap to VSS | 202.5 Ohm | 435.8 Ohm |
| FB tap to the FB pad | 41.9 Ohm | 63.2 Ohm |

The wiring bench (`benches/wiring.py`, row wiring_shift in `signoff/core.toml`) puts the core's paths into the extracted core and the divider's into the buffer as series resistors, and reads VREF against the same netlists without them at each corner, once with the typical and once with the high resistances. The resistances are the extraction file's figures at every corner, because the metal's temperature coefficient is not applied.

Once, outside sign-off, the folded core of 40f0f9c was extracted with Magic's resistance extraction (`parasitics = "rc"` on the core in a scratch copy of `signoff/sumtra.toml`, then `signoff sim COPY vref --corner tt --samples 0`). VREF read 1.19598 V against 1.20072 V with the capacitance-only extraction, 4.74 mV apart, which misses the 1 mV aim. Magic joins all 160 Q2 emitters, which come from the kit's GDS cells, at one point of E2, so a single 66 Ohm resistor between that point and R1 stands for the row tracks and the spine that the spread-out emitters share. With that one resistor set to the computed R1 path (20.9 Ohm) in the same deck, VREF read 1.20044 V, 0.28 mV from the capacitance-only run. The same comparison on the core before the fold read 1.19583 V, and 1.20093 V with the resistor set to its computed path. The miss is listed in `signoff/pending`, and the wiring bench stands in.

![Start-up layout](doc/startup_layout.png)

![PTRT cell layout](doc/ptrt_layout.png)

![Error amplifier layout](doc/erramp_layout.png)

![Core layout](doc/core_layout.png)

![Buffer layout](doc/buffer_layout.png)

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

On the macro, VDD and VSS are TopMetal2 pins at the top edge and the others Metal5 pins at the left edge, in the order of this table counter-clockwise from the top-right corner (TRIM and ITRIM from bit 4 down).

## Sources

- `sch/` holds the five leaf blocks as xschem schematics on the kit's symbols, and the testbench of the symbol below. Each is typed out by its script in `scripts/schematic/`, which holds the sizes and the reason for each. `make schematics` types them again, and a test checks that the committed files match.
- `layout/` holds one script a block and `layout/sumtra.py` for the macro, all drawing through the shared steps of `layout/draw.py`. `make layout` writes every block's GDS, the macro's GDS and LEF, and the macro's LVS schematic (`scripts/macro_netlist.py`) to `build/`. No GDS is committed. `doc/BLOCK_layout.png` and `doc/sumtra_layout.png` are generated from the built GDS by `make BLOCK-picture` and `make sumtra-picture`.
- `sym/sumtra.sym` is the xschem symbol of the whole reference, for a chip's own schematic. Its netlist line calls `sumtra` in `spice/sumtra.spice` with the trim buses bit by bit in the subcircuit's port order, and `sch/sumtra_tb.sch` (typed out by `scripts/schematic/sumtra_tb.py`) places it as a chip would, at code 16 with a 5 pF load on VREF (`make testbench` writes the deck).
- `spice/sumtra.spice` is the hand-written top level, with the wire loads of the macro's routes on the nets between blocks (`scripts/wire_loads.py` reads them from the extracted macro and its blocks). `sumtra_open` leaves the three loops open (B and INP, A and INM, FB and FBIN, SENSE and SENSEIN, PGOUT and PG), so a testbench can break or probe one of them.
- `benches/` holds the ngspice decks and the Python command benches (trim, ptrt, compliance, amp, model, mismatch, wiring, macro_loop). `sumtra/` holds the measurement code that they use, the amplifier fixtures of the model (`sumtra/fixtures.py`) and the wiring insertion of the wiring bench (`sumtra/wiring.py`). The loop benches measure each loop with a two-run voltage and current probe (`benches/probe.spice`) in a wire that every path of the loop passes through, so the loading on both sides stays in place. On the extracted macro, whose routes join FB to the buffer's input, `benches/macro_loop.py` moves the input pair's gates to a net of their own in a copy of the netlist and probes there.
- `signoff/sumtra.toml` is the sign-off configuration of the whole reference, and `signoff/sumtra.limits.toml` a copy of the locked limits, never edited. `signoff/startup.toml`, `core.toml`, `erramp.toml`, `buffer.toml` and `ptrt.toml` sign off each drawn block on its own (DRC, LVS, extraction and the block's rows, the core's wiring row among them), and `signoff/macro.toml` the macro.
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

which also draws the five blocks and the macro into `build/layout/` (`make layout`). Two sweeps are too long for CI and are run by hand, with their record in `doc/crossings.rst` (typed out by `python3 scripts/crossings_doc.py` from their logs):

    make ramps       # start-up on 10 ms and 100 ms ramps to 3.0, 3.3 and 3.6 V at tt, ss_cold and ff_hot
    make crossings   # each block's bench at the eight crossings of the ranges

`make -j3 crossings JOBS=2` runs three benches at a time with two ngspice runs each.

The typical curves are drawn again, from new runs, by

    make curves

which runs one bench at a time with two ngspice runs, and takes about 20 minutes. The model's record (`doc/model.rst` and its three plots) comes from

    make model-record

which runs the model bench at the three corners and the mismatch and trim benches over 30 mismatch samples at tt.

`.ci/run` installs what it uses (the Python packages from `requirements.txt`), builds the netlists, the five blocks and the macro, then starts `signoff run` on the seven configurations in `signoff/` side by side, each into its own log under `build/ci/`, and runs `make test` beside them. The reference runs on eight cores, and the drawn blocks and the macro on one or two each at a lower priority (`nice -n 10`), so that they fill the cores that the reference's runs leave idle. It prints the logs and `signoff/pending` and the time of each stage. The last run, on a8c41d4, whose only change since 7354ae1 is a sentence of the datasheet, took 36 minutes on 8 cores, against the 30-minute aim and the 45 minutes this project holds CI to: the build under 1 minute, `make test` under 1 minute (152 tests), and beside the reference (36 minutes, spec check 2129 s, fault check 48 s) the error amplifier 6, the PTRT cell 18, the buffer 20, the macro 30, and the core and the start-up 34 minutes each. The run on 7354ae1 took 42 minutes.

The reference's spec check in the run on 7354ae1 adds up to 316 minutes of one core (from the files' times in each run folder): ptrt 118 (33 runs, at most 4.1 minutes each), trim 81 (33 runs), wake 29, startup 22 (12 runs), seeded 21 (3 runs, the longest single run at 7.6 minutes), compliance 11, settle 9 (now with KLU, which read the same 0.342 us and 417 mV dip at ff_hot as SPARSE on the design with two blocks drawn, 4.1 against 17.8 minutes in hand runs), vref 7 (33 runs), and the rest under 5 each. The first run with all five blocks drawn, on 09bfa71, took 48 minutes. The start-up fault then moved to the start-up's own configuration (its row on a 10 us ramp is shorter than the reference's start-up row), the core's VREF row reads the wiring bench's plain run so that the core's trim bench runs at 27 C alone, `make test` runs beside the configurations, and the configurations other than the reference run at the lower priority.

The runs on clean clones so far, each on 8 cores. The last row's commit differs from the present one in this section of the README alone:

| commit | `make test` | core, erramp | sumtra spec check | sumtra fault check | last line |
|---|---|---|---|---|---|
| 278bce3 | passed | SIGNOFF PASS | 28 of 30 (the trim bench found no operating point on one sample) | start-up fault caught, tap slip caught (1.65, 1.55 and 1.71 mV at tt, ss_cold and ff_hot), Q2 slip timed out at ff_hot | SIGNOFF FAIL, 103 min |
| 6474513 | passed | SIGNOFF PASS | 28 of 30 in 51 min (the wake bench found no operating point at ff_hot and 3.6 V) | stopped by hand | none |
| 6a280fc | 97 passed | SIGNOFF PASS | 30 of 30 in 52 min | start-up fault and tap slip caught, stopped in the Q2 slip at ff_hot | none |
| d69a21b | 97 passed | SIGNOFF PASS | 30 of 30 in 49 min | start-up fault caught, the tap slip's build failed on a temp file of the kit's PCell library, Q2 slip timed out at ff_hot | SIGNOFF FAIL, 87 min |
| 55a0ec7 | 98 passed | SIGNOFF PASS | 30 of 30 in 52 min | start-up fault caught, tap slip caught (1.55 to 1.71 mV), Q2 slip read 2.08 and 2.41 mV at tt and ss_cold and timed out at ff_hot | SIGNOFF OPEN (only the Q2 slip open), 90 min, exit 0 |
| 40f0f9c | 131 passed | SIGNOFF PASS (core 4 min, erramp under 1 min) | 35 of 35 in 35.1 min (stretch row ptrt_mismatch missed on 1 of 30 samples) | start-up fault, tap slip (1.16 to 1.27 mV) and Q2 slip (1.39 to 1.43 mV) caught, 131 s | SIGNOFF PASS on all three, 38 min, exit 0 |
| 09bfa71 | 152 passed | every block and the macro SIGNOFF PASS | 35 of 35 in 43.1 min (stretch row ptrt_mismatch missed on 1 of 30 samples) | tap slip and Q2 slip caught; the start-up fault, planted in the schematic that the reference no longer simulates, was not caught | SIGNOFF FAIL, 48 min |
| 393dd59 | | | | | stopped after 47 minutes, with hand runs of benches beside it, before its fault check |
| 7354ae1 | 152 passed | every block and the macro SIGNOFF PASS (start-up faults caught on the start-up's own configuration) | 35 of 35 in 41.2 min (stretch row ptrt_mismatch missed on 1 of 30 samples) | tap slip (1.16 to 1.27 mV) and Q2 slip (1.39 to 1.43 mV) caught, 59 s | SIGNOFF PASS on all seven, 42 min, exit 0 |
| a8c41d4 | 152 passed | every block and the macro SIGNOFF PASS (start-up faults caught on the start-up's own configuration) | 35 of 35 in 35.5 min (stretch row ptrt_mismatch missed on 1 of 30 samples, 4.141 C on sample 5) | tap slip and Q2 slip caught, 48 s | SIGNOFF PASS on all seven, 36 min, exit 0 |

In the runs on d69a21b, 40f0f9c, 09bfa71, 7354ae1 and a8c41d4 the locked limits were compared and passed. The other clones had no `shared` folder beside them, so their lock check was not applicable. The solver changes of the trim and wake benches are recorded in Design failures, section Top level and benches, and the PCell library's temp file in section Layout.
