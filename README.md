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
| sb_gm | ip/sb_gm.spice | input follower 560/0.7 with its drain shielded by a cascode from VDDF, and its sink, composite (NMOS 1600/1, PMOS 1200/0.35 with its body at VDD), bottom node B held by a flipped voltage follower whose drain is a port of its own, and its SB and INL brought out so that sb_core names them | inside sb_core |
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

Every figure below was made by `signoff run` on each configuration in signoff/ at commit d469d29 on 2026-12-25 (the design of commit 4cedc0e), and tabulated by `python3 doc/results.py` from each configuration's values.csv. In the rows of signoff/speedbalun.toml, sb_core is the drawn core extracted by Magic (capacitance only) and the other blocks are schematic, as each deck's cells.spice shows; signoff's own table labels these rows "schematic" (see signoff/pending). The limits are the specification's.

| row | unit | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| gain | dB | 4.5 to 7.5 | 6.08 | 5.18 | 5.90 | 6.86 | 5.00 |
| bandwidth | MHz | at least 50 | 101 | 93.9 | 88.5 | 101 | 94.9 |
| phase_error | deg | at most 3 | 1.12 | 1.46 | 1.13 | 0.84 | 1.51 |
| noise | nV/rtHz | at most 15 | 10.9 | 10.9 | 10.5 | 11.1 | 11.0 |
| offset | mV | at most 3 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| offset_sigma (30 samples) | mV | at most 4 | 3.51 | | | | |
| supply_current | mA | at most 3 | 2.66 | | | | |
| cm_loop_phase_margin | deg | at least 55 | 95.0 | 94.6 | 96.0 | 93.8 | 95.6 |
| startup | us | at most 2 | 0 | 1.01 | 0 | 0 | 1.25 |
| function_tt (burst) | dB | 4.5 to 7.5 | 6.07 | | | | |
| function (tone) | dB | 4.5 to 7.5 | 6.05 | 5.13 | 5.77 | 6.78 | 4.94 |
| imbalance (stretch) | dB | at most 0.2 | 0.083 | 0.126 | 0.016 | 0.091 | 0.148 |
| thd (stretch) | dBc | at most -40 | -19.8 (unmet) | -19.4 (unmet) | -19.4 (unmet) | -20.3 (unmet) | -19.3 (unmet) |
| model_noise | % | at most 15 | 0.076 | 0.31 | 0.18 | 0.078 | 0.30 |

The model_noise row is the Python model's input noise at 10 MHz against the whole circuit's .noise, both on the same netlists. The model, its figures beside the transistors' and its burst SNR are described in the [datasheet](doc/datasheet.md), which also gives the input window over which the gain row holds, the supply figures and the curves.

The systematic offset is below 0.4 uV at every corner. The two cells are equal in the schematic, and a capacitance-only extraction does not move their DC operating points, so the drawn core's residue does not show here. 200-sample runs of an earlier design are recorded in doc/notes/offset-sigma.md.

The project's own rows hold the loops' stability, the supply ripple and the cell current against the supply (same run, drawn core extracted), and the operating-point margins (signoff/margins.toml, on the schematic, whose DC operating point the extraction does not move). All are met.

| row | unit | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| vb_loop_phase_margin | deg | at least 55 | 90.3 | 90.9 | 90.5 | 90.1 | 91.4 |
| follower_loop_phase_margin | deg | at least 55 | 66.7 | 72.7 | 72.7 | 63.3 | 73.3 |
| flipped_loop_phase_margin | deg | at least 55 | 60.6 | 60.8 | 63.7 | 61.4 | 61.6 |
| supply_ripple_1mhz | dB | at most -60 | -95.8 | -86.4 | -85.8 | -89.1 | -86.6 |
| supply_ripple_20mhz | dB | at most -40 | -63.1 | -60.9 | -59.7 | -55.3 | -59.8 |
| cell_current_supply | % | at most 5 | 1.84 | 3.40 | 2.02 | 0.75 | 3.36 |
| composite_headroom | mV | at least 100 | 403 | 569 | 436 | 125 | 642 |
| copy_headroom | mV | at least 100 | 190 | 153 | 177 | 140 | 168 |
| sink_headroom | mV | at least 100 | 215 | 193 | 247 | 162 | 254 |
| buffer_headroom | mV | at least 100 | 202 | 184 | 226 | 151 | 245 |
| vb_headroom (VDD - VB) | mV | at least 150 | 525 | 212 | 711 | 871 | 178 |

The ripple rows take the differential output per volt of ripple on VDD with IN at DC through its 1 kOhm source and REF driven. The cell_current_supply row sweeps VDD from 1.62 to 1.98 V at the corner's process and temperature. The margins hold over the input's 50 mV peak. Every loop is opened at a port of its own and measured with Middlebrook's double injection.

The drawn core (signoff/core.toml, same run) passes DRC in Magic's full rules and the kit's KLayout deck with no violation, matches its schematic in LVS (43 devices, 13 ports), and extracts 6136 fF of wiring capacitance on 44407 um2. Its own row, the core's differential transconductance with bench-made bias lines, is 2.72, 2.82, 2.86, 2.56 and 2.84 mS at tt, ss_cold, ff_cold, fs_hot and sf_cold, against 2.0 to 2.95 mS. The layout is described in doc/notes/core-layout.md.

![sb_core layout](doc/sb_core.png)

The three planted faults are caught in the same run: a start-up injector with its gate on VSS fails the startup row, load resistors drawn at twice their length raise the model's R_L and fail the gain row, and a flipped-follower gate strapped to NB in the layout script fails LVS. The forty crossings of process, temperature, supply and passives were run once outside CI, and every row holds at each (doc/notes/crossings.md). What is unmet or not built yet stands in signoff/pending, which CI prints: the THD stretch row, the gain and the supply ripple over mismatch (doc/notes/bias-mismatch.md), power-down and auto-reference, and a fault of signoff's labels.

## Use

The project needs the `signoff` command of this machine, ngspice 45, Magic, netgen, KLayout, the sky130A kit under PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib (installed by `make setup`). signoff is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. Each configuration in signoff/ now ends in SIGNOFF PASS. The rows left in signoff/pending are the project's own (the THD stretch row, the gain and the ripple over mismatch, the two modes not built, and a fault of signoff's labels), which no configuration judges, and CI prints them.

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
| signoff/speedbalun.toml | models | every row of the specification, the loop margins, the supply ripple and the cell current against the supply, on the whole circuit with the drawn core extracted; the model against the transistors; the start-up and load-length faults |
| signoff/core.toml | analog | DRC, LVS and extraction of sb_core, its transconductance row, and the layout fault |
| signoff/margins.toml | models | the operating-point margins, on the schematic |

The whole-circuit benches and the model probe only ports and the main cell's nets main_sb and main_inl, which sb_core names in its schematic and labels in its layout's top cell, so each runs on the drawn core extracted and with `--schematic` alike. The margins bench reads devices inside the core and therefore runs on the schematic.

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
