# Speedbalun

Speedbalun is a DC-coupled single-ended to differential converter for the IF input of a wake-up receiver on sky130 1.8 V devices. It takes the single-ended mixer output at about 0.9 V and gives a balanced pair about VCM with 6 dB of differential gain, within 3 degrees of opposite phase at 20 MHz, and 15 nV/rtHz of input noise. It runs from 1.62 to 1.98 V between -20 and 85 C and is written as hand-written SPICE subcircuits. The core of both transconductance cells is drawn in Magic and simulated extracted. The [datasheet](doc/datasheet.md) is its reference manual.

The input is shifted down by an NMOS follower and drives the PMOS gate of a Park-Schaumann composite transistor, whose NMOS gate sits on a bias line VB. An identical replica cell at REF carries no signal. The main cell's current is copied as a sink into LP and, through a PMOS mirror, as a source into LN, and the replica's current is copied the other way round, so the composite's threshold sum and its DC offset cancel between the two cells. res_high_po loads from LP and LN to VCMX set the gain, and a common-mode loop holds the outputs at VCM. Each output buffer is a standard-threshold NMOS follower followed by an LVT NMOS diode back up, so the load nodes sit 0.11 to 0.14 V above the outputs at every corner (see doc/notes/load-level-plan.md).

```
 IN --1k-- [main sb_gm: follower, composite, FVF input B] ==NMOS copy=============> LP (sink)
                                                          ==NMOS copy==> PMOS mirror ==> LN (source)
 REF ----- [replica sb_gm, identical] ====================NMOS copy=============> LN (sink)
                                                          ==NMOS copy==> PMOS mirror ==> LP (source)
 LP --[sb_buf: nfet_01v8 follower, nfet_01v8_lvt diode]-- OUTP      LN --[sb_buf]-- OUTN
 LP, LN --R_L-- VCMX <-- super source follower <-- amplifier sensing OUTP, OUTN against VCM   (sb_load)
 sb_bias: PTAT beta multiplier with start-up --> NB PB PO NC;  VB from a loop around a quarter-scale replica stack
```

## Blocks

| cell | file | content | view in sign-off |
|---|---|---|---|
| sb_gm | ip/sb_gm.spice | input follower 560/0.7 with its drain shielded by a cascode from VDDF, and its sink, composite (NMOS 1600/1, PMOS 1200/0.35 with its body at VDD), bottom node B held by a flipped voltage follower whose drain is a port of its own | inside sb_core |
| sb_core | ip/sb_core.spice | main and replica sb_gm, the replica's input resistor of about 1 kOhm, degenerated and cascoded NMOS copies, degenerated PMOS mirrors 240/0.35 | drawn by layout/sb_core.tcl, extracted |
| sb_load | ip/sb_load.spice | two res_high_po loads of about 0.85 kOhm, a slow common-mode amplifier (about 1 MHz), a super source follower with a snubber driving VCMX | schematic |
| sb_bias | ip/sb_bias.spice | PTAT beta multiplier with res_high_po and start-up, its PMOS copies cascoded, NB, PB, PO and NC, the VB loop with its source's reference drain held at VB, the bias replica's drain shield, and VDDF filtered from VDD | schematic |
| sb_buf | ip/sb_buf.spice | nfet_01v8 follower to MID, nfet_01v8_lvt diode from OUT to MID in one p-well, midpoint sink from NB, degenerated output source from PO, two instances | schematic |
| speedbalun | ip/speedbalun.spice | top level, wiring and wire estimates | schematic |

## Ports

| port | direction | level | meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | supply | 0 V | ground and substrate |
| IN | input | 0.9 V DC | mixer output, driven through 1 kOhm |
| REF | input | 0.9 V | input reference, high impedance |
| VCM | input | 0.8 V | output common-mode reference, high impedance |
| OUTP, OUTN | output | 0.8 V common mode | OUTP in phase with IN, each for 0.5 pF and 20 kOhm to VSS |

## Results

Every figure below was made by `make test` (`signoff run` on each configuration in signoff/) at commit b7c3007 on 2026-12-25 (the design of commit 0c774d0), and tabulated by `python3 doc/results.py` from each configuration's values.csv. In the rows of signoff/speedbalun.toml, sb_core is the drawn core extracted by Magic (capacitance only) and the other blocks are schematic, as each deck's cells.spice shows; signoff's own table labels these rows "schematic" (see signoff/pending). The limits are the specification's.

| row | unit | limit | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| gain | dB | 4.5 to 7.5 | 7.01 | 5.26 | 7.30 | 6.45 | 5.09 |
| bandwidth | MHz | at least 50 | 101 | 87.5 | 110 | 101 | 89.4 |
| phase_error | deg | at most 3 | 1.26 | 1.87 | 0.89 | 1.07 | 1.89 |
| noise | nV/rtHz | at most 15 | 9.32 | 9.91 | 9.87 | 10.5 | 10.1 |
| offset | mV | at most 3 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| offset_sigma (30 samples) | mV | at most 4 | 2.73 | | | | |
| supply_current | mA | at most 3 | 2.78 | | | | |
| cm_loop_phase_margin | deg | at least 55 | 94.8 | 93.7 | 95.1 | 93.0 | 94.5 |
| startup | us | at most 2 | 0 | 1.14 | 0 | 0 | 1.33 |
| function_tt (burst) | dB | 4.5 to 7.5 | 6.99 | | | | |
| function (tone) | dB | 4.5 to 7.5 | 6.99 | 5.30 | 7.24 | 6.37 | 5.13 |
| imbalance (stretch) | dB | at most 0.2 | 0.071 | 0.070 | 0.069 | 0.132 | 0.094 |
| thd (stretch) | dBc | at most -40 | -19.1 (unmet) | -19.0 (unmet) | -19.5 (unmet) | -20.2 (unmet) | -18.9 (unmet) |
| model_noise | % | at most 15 | 0.048 | 0.27 | 0.071 | 0.025 | 0.27 |

The model_noise row is the Python model's input noise at 10 MHz against the whole circuit's .noise, both on the same netlists. The model, its figures beside the transistors' and its burst SNR are described in the [datasheet](doc/datasheet.md), which also gives the input window over which the gain row holds and the curves.

The systematic offset is below 0.1 nV at every corner. The two cells are equal in the schematic, and a capacitance-only extraction does not move their DC operating points, so the drawn core's residue does not show here. The offset sigma on the schematic alone was 2.68 mV over the same 30 samples, and 200-sample runs are recorded in doc/notes/offset-sigma.md.

The project's own rows hold the loops' stability (same run, drawn core extracted) and the operating-point margins (signoff/margins.toml, on the schematic, whose DC operating point the extraction does not move). All are met.

| row | unit | limit | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| vb_loop_phase_margin | deg | at least 55 | 91.1 | 92.2 | 90.9 | 91.0 | 93.0 |
| follower_loop_phase_margin | deg | at least 55 | 67.8 | 77.6 | 59.1 | 59.0 | 77.7 |
| flipped_loop_phase_margin | deg | at least 55 | 60.2 | 59.4 | 62.6 | 59.9 | 60.2 |
| composite_headroom | mV | at least 100 | 415 | 593 | 212 | 135 | 672 |
| copy_headroom | mV | at least 100 | 156 | 129 | 136 | 170 | 137 |
| sink_headroom | mV | at least 100 | 225 | 208 | 234 | 178 | 269 |
| buffer_headroom | mV | at least 100 | 149 | 147 | 157 | 113 | 210 |
| vb_headroom (VDD - VB) | mV | at least 150 | 508 | 204 | 827 | 548 | 171 |

The margins hold over the input's 50 mV peak. Every loop is opened at a port of its own and measured with Middlebrook's double injection.

The drawn core (signoff/core.toml, same run) passes DRC in Magic's full rules and the kit's KLayout deck with no violation, matches its schematic in LVS (40 devices, 12 ports), and extracts 5982 fF of wiring capacitance on 43111 um2. Its own row, the core's differential transconductance with bench-made bias lines, is 2.57, 2.62, 2.48, 2.25 and 2.65 mS at tt, ss_cold, ff_hot, fs_hot and sf_cold, against 2.0 to 2.95 mS. The layout is described in doc/notes/core-layout.md.

![sb_core layout](doc/sb_core.png)

The three planted faults are caught in the same run: a start-up injector with its gate on VSS fails the startup row, load resistors drawn at twice their length raise the model's R_L and fail the gain row, and a flipped-follower gate strapped to NB in the layout script fails LVS. The crossings of process, temperature, supply and passives were run once outside CI (doc/notes/crossings.md). What is unmet or not built yet stands in signoff/pending, which CI prints.

## Use

The project needs the `signoff` command of this machine, ngspice 45, Magic, netgen, KLayout, the sky130A kit under PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib (installed by `make setup`). signoff is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. Each configuration in signoff/ now ends in SIGNOFF PASS. The rows left in signoff/pending are the project's own (the crossings, the THD stretch row and a fault of signoff's labels), which no configuration judges, and CI prints them.

| command | what it does |
|---|---|
| `make layout` | draws sb_core into build/layout with Magic |
| `make tone` | installs the Python packages and runs the 20 MHz tone through the whole circuit at tt, printing gain_db and phase_err_deg |
| `make test` | installs the Python packages, runs the pytest tests of the measurement code and the model, draws the core, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner while designing |
| `make records` | runs the model bench at every corner and the model's burst SNR against input level into build/records (recorded in doc/records.md) |
| `make curves` | runs `make records` and the simulations of the datasheet's curves, and draws them into doc/plots with doc/plots.py (doc/curves/README.md) |

| configuration | kind | what it judges |
|---|---|---|
| signoff/speedbalun.toml | models | every row of the specification and the loop margins, on the whole circuit with the drawn core extracted; the model against the transistors; the start-up and load-length faults |
| signoff/core.toml | analog | DRC, LVS and extraction of sb_core, its transconductance row, and the layout fault |
| signoff/margins.toml | models | the operating-point margins, on the schematic |

The whole-circuit benches probe nets inside the drawn core by their extracted names (for example xdut.xcore.xmain_sb), so they run with the layout and not with `--schematic`. The margins bench reads devices inside the core and therefore runs on the schematic.

## Layout of the repository

| folder | content |
|---|---|
| ip/ | one subcircuit a block |
| layout/ | the Magic script that draws sb_core, and the script that draws its picture |
| benches/ | ngspice decks, one a row group; harness.spice holds the source resistance, the output loads and a copy of the bottom resistors for reading the main cell's current; open_loops.spice the top level with every loop brought out; blocks/ and core/ hold block benches with bench-made bias lines; model/ the model's block benches; window.sp and thd_sweep.sp the datasheet's input window and THD sweep |
| measure/ | FFT measurement of gain, phase error, imbalance and THD from ngspice raw files, run as the post script of tone, imbalance, thd and burst |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| model/ | the Python model: its equations (speedbalun.py), its block benches (blocks.py, netlist.py) and the OOK burst (burst.py) |
| tests/ | pytest tests of measure/ and model/; tests/cases holds the inputs the project writes, with their generator; tests/faults holds the planted faults |
| doc/ | datasheet.md, records.md, design_review.rst, results.py, plots.py with the curves it draws into plots/ and their configuration and record in curves/, the layout picture and notes/ on each design failure |
