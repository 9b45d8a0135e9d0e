# Speedbalun

Speedbalun is a DC-coupled single-ended to differential converter for the IF input of a wake-up receiver on sky130 1.8 V devices. It takes the single-ended mixer output at about 0.9 V and gives a balanced pair about VCM with 6 dB of differential gain, within 3 degrees of opposite phase at 20 MHz, and 15 nV/rtHz of input noise. It runs from 1.62 to 1.98 V between -20 and 85 C and is written as hand-written SPICE subcircuits. The core of both transconductance cells is drawn in Magic and simulated extracted. The [datasheet](doc/datasheet.md) is its reference manual.

The input is shifted down by an NMOS follower and drives the PMOS gate of a Park-Schaumann composite transistor, whose NMOS gate sits on a bias line VB. An identical replica cell at REF carries no signal. The main cell's current is copied as a sink into LP and, through a PMOS mirror, as a source into LN, and the replica's current is copied the other way round, so the composite's threshold sum and its DC offset cancel between the two cells. res_high_po loads from LP and LN to VCMX set the gain, and a common-mode loop holds the outputs at VCM. Each output buffer is a standard-threshold NMOS follower followed by an LVT NMOS diode back up, so the load nodes sit 0.11 to 0.14 V above the outputs at every corner (see doc/notes/load-level-plan.md).

VB comes from a loop that holds the transconductance of a composite replica against a res_high_po as wide as the loads: a unit composite and one three times wider share VB, the wide one's PMOS gate is lifted above the unit's by the unit's current in R1, and an amplifier sets VB so that both carry the same current. The unit's transconductance is then about ln 3 / R1, and the cells, at the same VB and input level, carry four times its current, so the gain follows R_L / R1 rather than a copied bias current (doc/notes/bias-centring.md).

Two modes serve a wake-up receiver. PD high turns the converter off to a few nA at tt and 1.8 uA at fs_hot and wakes it in 1.5 us or less (doc/notes/power-down.md). sb_ref, a low-pass of about 1.1 MOhm and 16 pF from IN to REF, lets REF be left open, so that it follows the mixer's DC level (doc/notes/auto-reference.md); that mode does not yet hold its rows just after power-up.

```
 IN --1k-- [main sb_gm: follower, composite, FVF input B] ==NMOS copy=============> LP (sink)
                                                          ==NMOS copy==> PMOS mirror ==> LN (source)
 REF ----- [replica sb_gm, identical] ====================NMOS copy=============> LN (sink)
                                                          ==NMOS copy==> PMOS mirror ==> LP (source)
 LP --[sb_buf: nfet_01v8 follower, nfet_01v8_lvt diode]-- OUTP      LN --[sb_buf]-- OUTN
 LP, LN --R_L-- VCMX <-- super source follower <-- amplifier sensing OUTP, OUTN against VCM   (sb_load)
 sb_bias: PTAT beta multiplier with start-up --> NB PB PO NC;  VB from a constant-gm loop of composite replicas against R1 ~ R_L
 PD --> sb_bias (switches, mirrors' header VDDM), sb_load (VCMX to VSS);   IN --1.1M-- REF --16p-- VSS (sb_ref)
```

## Blocks

| cell | file | content | view in sign-off |
|---|---|---|---|
| sb_gm | ip/sb_gm.spice | input follower 560/0.7 with its drain shielded by a cascode from VDDF, and its sink, composite (NMOS 1600/1, PMOS 1200/0.35 with its body at VDD), bottom node B held by a flipped voltage follower whose drain is a port of its own, and its SB and INL brought out so that sb_core names them | inside sb_core |
| sb_core | ip/sb_core.spice | main and replica sb_gm, the replica's input resistor of about 1 kOhm, degenerated and cascoded NMOS copies, degenerated PMOS mirrors 240/0.35 fed from VDDM | drawn by layout/sb_core.tcl, extracted |
| sb_load | ip/sb_load.spice | two res_high_po loads of about 0.85 kOhm, a slow common-mode amplifier (about 1 MHz), a super source follower with a snubber driving VCMX, VCMX's power-down pull-down | schematic |
| sb_bias | ip/sb_bias.spice | PTAT beta multiplier with res_high_po and start-up for NB, PB, PO, NC and PC; VB from a constant-transconductance loop of two composite replicas (a quarter and three quarters of a cell) whose lift resistor is as wide as the loads, with its input reference Z held by a flipped follower whose gate takes REF through a low-pass, an amplifier and a start-up of its own; VDDF filtered from VDD; the power-down inverter, switches and the mirrors' header | schematic |
| sb_buf | ip/sb_buf.spice | nfet_01v8 follower to MID, nfet_01v8_lvt diode from OUT to MID in one p-well, midpoint sink from NB, degenerated output source from PO, two instances | schematic |
| sb_ref | ip/sb_ref.spice | auto-reference low-pass: res_high_po of about 1.1 MOhm from IN to REF and 16 pF from REF to VSS | schematic |
| speedbalun | ip/speedbalun.spice | top level, wiring and wire estimates | schematic |

## Ports

| port | direction | level | meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | supply | 0 V | ground and substrate |
| IN | input | 0.9 V DC | mixer output, driven through 1 kOhm |
| REF | input | 0.9 V, or left open | input reference, high impedance; left open, it follows IN's DC level through sb_ref |
| VCM | input | 0.8 V | output common-mode reference, high impedance |
| OUTP, OUTN | output | 0.8 V common mode | OUTP in phase with IN, each for 0.5 pF and 20 kOhm to VSS |
| PD | input | 0 or VDD, CMOS | power-down, high = off; must be driven |

## Results

Every figure below was made by `signoff run` on signoff/speedbalun.toml, signoff/margins.toml and signoff/core.toml on the design of commit 201854c on 2026-12-25, and tabulated by `python3 doc/results.py` from each configuration's values.csv. In the rows of signoff/speedbalun.toml, sb_core is the drawn core extracted by Magic (capacitance only) and the other blocks are schematic, as each deck's cells.spice shows; signoff's own table labels these rows "schematic" (see signoff/pending). The limits are the specification's. The Z follower loop's row comes from `signoff sim signoff/speedbalun.toml zloop` on the design of commit b94d134, which adds a low-pass at the follower's gate to the loop's compensation of commit 043deaa. doc/notes/z-loop-compensation.md gives the rows that these changes move, run on that design at the five corners: the start-up at sf_cold reads 0.71 us and the wake 0.73 to 1.56 us; the other figures in the tables were not run again. The three mismatch rows (offset_sigma, gain_mismatch, cell_current_mismatch) come from `.ci/run` on a clean clone of commit ecc01b5: the gate low-pass's two devices moved the fixed-seed draws of every sample, and the cell current's sigma over mean now misses its 2.5 % (signoff/pending).

| row | unit | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| gain | dB | 4.5 to 7.5 | 6.05 | 5.60 | 6.38 | 6.30 | 5.65 |
| bandwidth | MHz | at least 50 | 101 | 93.0 | 87.5 | 102 | 93.7 |
| phase_error | deg | at most 3 | 0.96 | 1.07 | 0.97 | 0.81 | 1.07 |
| noise | nV/rtHz | at most 15 | 10.9 | 10.5 | 10.2 | 11.5 | 10.5 |
| offset | mV | at most 3 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| offset_sigma (30 samples) | mV | at most 4 | 2.27 | | | | |
| supply_current | mA | at most 3 | 2.84 | | | | |
| cm_loop_phase_margin | deg | at least 55 | 95.0 | 94.6 | 96.0 | 93.8 | 95.6 |
| vb_loop_phase_margin | deg | at least 55 | 63.8 | 66.6 | 63.2 | 65.0 | 70.3 |
| follower_loop_phase_margin | deg | at least 55 | 66.5 | 72.6 | 72.6 | 63.2 | 73.3 |
| flipped_loop_phase_margin | deg | at least 55 | 60.5 | 60.9 | 63.8 | 60.9 | 61.6 |
| z_loop_phase_margin | deg | at least 55 | 82.0 | 87.7 | 89.0 | 76.6 | 86.9 |
| startup | us | at most 2 | 0 | 0 | 0 | 0 | 0.75 |
| function_tt (burst) | dB | 4.5 to 7.5 | 6.03 | | | | |
| function (tone) | dB | 4.5 to 7.5 | 6.05 | 5.57 | 6.26 | 6.26 | 5.61 |
| imbalance (stretch) | dB | at most 0.2 | 0.127 | 0.188 | 0.074 | 0.100 | 0.204 (unmet) |
| thd (stretch) | dBc | at most -40 | -22.2 (unmet) | -23.7 (unmet) | -25.3 (unmet) | -27.1 (unmet) | -20.2 (unmet) |
| model_noise | % | at most 15 | 0.15 | 0.35 | 0.22 | 0.018 | 0.32 |

The model_noise row is the Python model's input noise at 10 MHz against the whole circuit's .noise, both on the same netlists. The model, its figures beside the transistors' and its burst SNR are described in the [datasheet](doc/datasheet.md), which also gives the input window over which the gain row holds, the supply figures and the curves.

The systematic offset is below 0.4 uV at every corner. The two cells are equal in the schematic, and a capacitance-only extraction does not move their DC operating points, so the drawn core's residue does not show here. The offset sigma over 200 samples of another draw was 3.03 mV on the design before power-down (doc/notes/offset-sigma.md).

The project's own rows hold the supply ripple, the gain and the cell current against the supply, the gain and the cell current over mismatch (same run, drawn core extracted), the two modes, and the operating-point margins (signoff/margins.toml, on the schematic, whose DC operating point the extraction does not move).

| row | unit | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| supply_ripple_1mhz | dB | at most -60 | -94.7 | -85.6 | -85.1 | -90.6 | -85.6 |
| supply_ripple_20mhz | dB | at most -40 | -64.0 | -59.4 | -58.2 | -55.9 | -58.2 |
| gain_supply | dB | at most 0.25 | 0.11 | 0.13 | 0.14 | 0.72 (unmet) | 0.23 |
| cell_current_supply | % | at most 5 | 3.36 | 3.46 | 3.66 | 11.6 (unmet) | 2.45 |
| gain_mismatch (3sigma of 30 samples) | dB | 4.5 to 7.5 | 5.21 to 6.98 | 4.64 to 6.59 | 5.49 to 7.33 | 5.35 to 7.38 | 4.72 to 6.60 |
| cell_current_mismatch (sigma/mean of 30 samples) | | at most 0.025 | 0.0257 (unmet) | | | | 0.0290 (unmet) |
| power_down_current (operating point) | uA | at most 1 at tt, 10 | 0.0038 | 0.0006 | 0.0018 | 1.77 | 0.0007 |
| power_down_current_end (after 1 ms) | uA | at most 1 at tt, 10 | 0.0046 | 0.0013 | 0.0026 | 1.77 | 0.0014 |
| power_down_wake (REF driven) | us | at most 2 | 1.02 | 1.41 | 1.21 | 0.77 | 1.48 |
| power_down_entry | us | at most 1 | 0.051 | 0.052 | 0.048 | 0.048 | 0.049 |
| reference_load_gain (REF driven) | dB | at most 0.05 | 0.0079 | 0.0074 | 0.0069 | 0.0090 | 0.0071 |
| reference_load_noise (REF driven) | nV/rtHz | at most 0.2 | 0.011 | 0.010 | 0.009 | 0.013 | 0.010 |
| composite_headroom | mV | at least 100 | 403 | 571 | 438 | 124 | 645 |
| copy_headroom | mV | at least 100 | 191 | 142 | 165 | 143 | 152 |
| sink_headroom | mV | at least 100 | 215 | 193 | 247 | 162 | 255 |
| buffer_headroom | mV | at least 100 | 202 | 181 | 223 | 155 | 240 |
| vb_headroom (VDD - VB) | mV | at least 150 | 525 | 207 | 706 | 879 | 171 |

The ripple rows take the differential output per volt of ripple on VDD with IN at DC through its 1 kOhm source and REF driven. The gain_supply and cell_current_supply rows compare 1.62 and 1.98 V at the corner's process and temperature. Over 200 samples (`make mismatch`, on the design before power-down) the gain's three-sigma range was 4.91 to 7.29 dB and the cell current's sigma over mean 2.33 % at sf_cold and 2.08 % at fs_hot. The margins hold over the input's 50 mV peak. The common-mode, VB, output-follower and flipped-follower loops and the loop of the bias's Z follower are each opened at a port of their own and measured with Middlebrook's double injection.

Power-down (PD high) holds every bias line at the rail that turns its devices off, cuts the core's PMOS mirrors from VDD by a high-threshold header and pulls VCMX to VSS (doc/notes/power-down.md). Its rows take the supply current from an operating point with PD high and after 1 ms of power-down, the wake from PD falling until the main cell's current is within 10 % and the differential output within 2 mV of settled, and the entry until the supply current stays below 1 % of its running value. With REF driven, sb_ref's resistor moves the gain and the input noise by the two reference_load rows.

With REF left open (signoff/autoref.toml and signoff/autoref_margins.toml, IN's DC level at 0.88, 0.90 and 0.92 V at every corner), the rows read from an operating point hold, as do the margins, the 20 mV step of IN's level (43 to 70 us against 100), the wake (50 to 81 us against 100) and the cost of a 2 MHz IF (at most 0.0003 dB and 0.34 degrees). The rows read just after power-up miss, because the followers at REF move it 100 to 126 mV as they start and the low-pass takes 45 to 70 us to return, and so does the 1 MHz supply ripple (-50.8 to -46.6 dB against -60); the datasheet's Modes section and doc/notes/auto-reference.md give the figures and the attempt at a mend.

The drawn core (signoff/core.toml) passes DRC in Magic's full rules and the kit's KLayout deck with no violation, matches its schematic in LVS (43 devices, 14 ports), and extracts 6134 fF of wiring capacitance on 44407 um2. Its own row, the core's differential transconductance with bench-made bias lines, is 2.72, 2.82, 2.86, 2.56 and 2.84 mS at tt, ss_cold, ff_cold, fs_hot and sf_cold, against 2.0 to 2.95 mS. The layout is described in doc/notes/core-layout.md.

![sb_core layout](doc/sb_core.png)

Four planted faults are caught in the same runs: the start-up chain's first gate on the wrong phase of PD fails the startup row, load resistors drawn at twice their length fail the gain row, the VCMX pull-down with its gate on VSS fails the power-down current row, and a flipped-follower gate strapped to NB in the layout script fails LVS. A fifth, the start-up injector XUI with its gate on VSS, is no longer caught, because the wake's PB pull-down starts the multiplier as well; it stays in, listed in signoff/pending. The forty crossings of process, temperature, supply and passives were run once outside CI for the gain, the start-up and every margin, and each of those rows holds at each crossing (doc/notes/crossings.md). What is unmet or not built yet stands in signoff/pending, which CI prints: the gain's and the cell current's change over the supply at fs_hot (doc/notes/bias-centring.md), the THD stretch row, the supply ripple and the phase error over mismatch, the gain's sigma not carried by the cell current (a budget no row judges), the auto-reference rows read after power-up and its 1 MHz ripple, the wake from a fallen REF, the route of VDDM, the imbalance stretch row at sf_cold, the start-up fault that is no longer caught, the VB start-up's release over mismatch at ss_cold, and a fault of signoff's labels.

## Use

The project needs the `signoff` command of this machine, ngspice 45, Magic, netgen, KLayout, the sky130A kit under PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib (installed by `make setup`). signoff is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. signoff/core.toml, signoff/margins.toml and signoff/autoref_margins.toml end in SIGNOFF PASS. signoff/speedbalun.toml ends in SIGNOFF OPEN, because its gain_supply and cell_current_supply rows miss at fs_hot, its cell_current_mismatch row misses at tt and sf_cold and its start-up injector fault is no longer caught, and signoff/autoref.toml ends in SIGNOFF OPEN for the rows read after power-up and the 1 MHz ripple; all stand in signoff/pending with their figures. The other rows left there are the project's own, which no configuration judges, and CI prints them.

| command | what it does |
|---|---|
| `make layout` | draws sb_core into build/layout with Magic |
| `make tone` | installs the Python packages and runs the 20 MHz tone through the whole circuit at tt, printing gain_db and phase_err_deg |
| `make test` | installs the Python packages, runs the pytest tests of the measurement code and the model, draws the core, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner while designing |
| `make records` | runs the model bench with its offset groups at every corner and the model's burst SNR against input level into build/records (recorded in doc/records.md) |
| `make mismatch` | the gain over 200 mismatch samples at sf_cold and fs_hot, the offset over 200 samples of seed 7 and the supply ripple over 30 samples at tt, into build/mismatch (recorded in doc/notes/bias-centring.md and doc/notes/offset-sigma.md) |
| `make curves` | runs `make records` and the simulations of the datasheet's curves, and draws them into doc/plots with doc/plots.py (doc/curves/README.md) |

| configuration | kind | what it judges |
|---|---|---|
| signoff/speedbalun.toml | models | every row of the specification, the loop margins, the supply ripple and the cell current against the supply, power-down, the VB start-up's release over 60 samples at ss_cold and sf_cold, sb_ref's load with REF driven, on the whole circuit with the drawn core extracted; the model against the transistors; the start-up, load-length and VCMX pull-down faults |
| signoff/autoref.toml | models | every row of the specification, the supply ripple and the auto-reference rows with REF left open, at IN's DC level of 0.88, 0.90 and 0.92 V |
| signoff/autoref_margins.toml | models | the operating-point margins with REF left open at the same three levels, on the schematic |
| signoff/core.toml | analog | DRC, LVS and extraction of sb_core, its transconductance row, and the layout fault |
| signoff/margins.toml | models | the operating-point margins, on the schematic |

The whole-circuit benches and the model probe only ports and the main cell's nets main_sb and main_inl, which sb_core names in its schematic and labels in its layout's top cell, so each runs on the drawn core extracted and with `--schematic` alike. The margins bench reads devices inside the core and therefore runs on the schematic.

## Layout of the repository

| folder | content |
|---|---|
| ip/ | one subcircuit a block |
| layout/ | the Magic script that draws sb_core, and the script that draws its picture |
| benches/ | ngspice decks, one a row group; harness.spice holds the source resistance, the output loads, REF's source behind a resistance that reference_driven.spice or reference_open.spice sets, PD's driver and a copy of the bottom resistors for reading the main cell's current; open_loops.spice the top level with every loop brought out; blocks/ and core/ hold block benches with bench-made bias lines; model/ the model's block benches; window.sp, thd_sweep.sp and modes_gain.sp the datasheet's input window, THD sweep and gain in both modes |
| measure/ | FFT measurement of gain, phase error, imbalance and THD from ngspice raw files, run as the post script of tone, imbalance, thd and burst |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| model/ | the Python model: its equations (speedbalun.py), its block benches (blocks.py, netlist.py) and the OOK burst (burst.py) |
| tests/ | pytest tests of measure/ and model/; tests/cases holds the inputs the project writes, with their generator; tests/faults holds the planted faults |
| doc/ | datasheet.md, records.md, design_review.rst, results.py, plots.py with the curves it draws into plots/ and their configuration and record in curves/, the layout picture and notes/ on each design failure |
