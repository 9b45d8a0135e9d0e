# Speedbalun

Speedbalun is a DC-coupled single-ended to differential converter for the IF input of a wake-up receiver on sky130 1.8 V devices. It takes the single-ended mixer output at about 0.9 V and gives a balanced pair about VCM with 6 dB of differential gain, within 3 degrees of opposite phase at 20 MHz, and 15 nV/rtHz of input noise. It runs from 1.62 to 1.98 V between -20 and 85 C and is written as hand-written SPICE subcircuits.

The input is shifted down by an NMOS follower and drives the PMOS gate of a Park-Schaumann composite transistor, whose NMOS gate sits on a bias line VB. An identical replica cell at REF carries no signal. The main cell's current is copied as a sink into LP and, through a PMOS mirror, as a source into LN, and the replica's current is copied the other way round, so the composite's threshold sum and its DC offset cancel between the two cells. res_high_po loads from LP and LN to VCMX set the gain, and a common-mode loop holds the outputs at VCM. Each output is buffered by an NMOS and a PMOS follower in cascade.

```
 IN --1k-- [main sb_gm: follower, composite, FVF input B] ==NMOS copy=============> LP (sink)
                                                          ==NMOS copy==> PMOS mirror ==> LN (source)
 REF ----- [replica sb_gm, identical] ====================NMOS copy=============> LN (sink)
                                                          ==NMOS copy==> PMOS mirror ==> LP (source)
 LP --[sb_buf]-- OUTP        LN --[sb_buf]-- OUTN
 LP, LN --R_L-- VCMX <-- super source follower <-- amplifier sensing OUTP, OUTN against VCM   (sb_load)
 sb_bias: PTAT beta multiplier with start-up --> NB PB NC;  VB from a loop around a quarter-scale replica stack
```

## Blocks

| cell | file | content |
|---|---|---|
| sb_gm | ip/sb_gm.spice | input follower and its sink, composite (NMOS 800/1, PMOS 800/0.35 with its body at VDD), bottom node B held near 0.4 V by a flipped voltage follower |
| sb_core | ip/sb_core.spice | main and replica sb_gm, degenerated and cascoded NMOS copies, degenerated PMOS mirrors |
| sb_load | ip/sb_load.spice | two res_high_po loads, a slow common-mode amplifier (about 1 MHz), a super source follower with a snubber driving VCMX |
| sb_bias | ip/sb_bias.spice | PTAT beta multiplier with res_high_po and start-up, NB, PB and NC, the VB loop |
| sb_buf | ip/sb_buf.spice | NMOS follower then PMOS follower, two instances |
| speedbalun | ip/speedbalun.spice | top level, wiring and wire estimates |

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

Every figure below is from the schematic (no block is drawn yet), made by `signoff run signoff/speedbalun.toml` on the design at commit 2f95e24 on 2026-12-24, and tabulated by `python3 doc/results.py` from its values.csv. The limits are the specification's. offset is zero by the symmetry of the two cells in the schematic; its residue will come from the drawn core.

| row | unit | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| gain | dB | 4.5 to 7.5 | 6.84 | 5.35 | 7.03 |
| bandwidth | MHz | at least 50 | 161 | 126 | 192 |
| phase_error | deg | at most 3 | 0.15 | 0.42 | 0.11 |
| noise | nV/rtHz | at most 15 | 10.3 | 11.1 | 10.7 |
| offset | mV | at most 3 | 0.000 | 0.000 | 0.000 |
| offset_sigma (30 samples) | mV | at most 4 | 6.03 (unmet) | | |
| supply_current | mA | at most 3 | 2.64 | | |
| cm_loop_phase_margin | deg | at least 55 | 94.6 | 93.1 | 95.2 |
| startup | us | at most 2 | 0 | 0.67 | 0 |
| function_tt (burst) | dB | 4.5 to 7.5 | 6.83 | | |
| function (tone) | dB | 4.5 to 7.5 | 6.80 | 5.29 | 6.97 |
| imbalance (stretch) | dB | at most 0.2 | 0.13 | 0.10 | 0.16 |
| thd (stretch) | dBc | at most -40 | -17.5 (unmet) | -17.1 (unmet) | -18.7 (unmet) |
| model_noise | % | at most 15 | not built | | |

The project's own rows hold the operating-point margins and the stability of the other loops, all met on the same run:

| row | unit | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| composite_headroom | mV | at least 100 | 342 | 534 | 118 |
| copy_headroom | mV | at least 100 | 132 | 109 | 182 |
| sink_headroom | mV | at least 100 | 194 | 181 | 198 |
| buffer_headroom | mV | at least 100 | 361 | 225 | 512 |
| vb_headroom (VDD - VB) | mV | at least 150 | 491 | 189 | 804 |
| vb_loop_phase_margin | deg | at least 55 | 90.8 | 92.3 | 90.5 |
| follower_loop_phase_margin | deg | at least 55 | 80.8 | 87.7 | 69.7 |
| flipped_loop_phase_margin (estimate) | deg | at least 55 | 64.4 | 64.0 | 64.5 |

The margins hold over the input's 50 mV peak. The flipped-follower loop closes inside each cell, so its margin is estimated from the overshoot of a current step into B, taking the loop as two-pole; the other loops are opened with a probe. What is unmet or not built yet stands in signoff/pending, which CI prints.

## Use

The project needs the `signoff` command of this machine, ngspice 45 and the sky130A kit under PDK_ROOT, and Python 3 with numpy, scipy and pytest (installed by `make setup`). signoff is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make tone` | installs the Python packages and runs the 20 MHz tone through the whole circuit at tt, printing gain_db and phase_err_deg |
| `make test` | installs the Python packages, runs the pytest tests of the measurement code, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner while designing |

## Layout of the repository

| folder | content |
|---|---|
| ip/ | one subcircuit a block |
| benches/ | ngspice decks, one a row group; harness.spice holds the source resistance and output loads, open_loops.spice the top level with both loops brought out; blocks/ holds block benches with bench-made bias lines |
| measure/ | FFT measurement of gain, phase error, imbalance and THD from ngspice raw files, run as the post script of tone, imbalance, thd and burst |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests of measure/; tests/cases holds the inputs the project writes, with their generator |
| doc/ | design_review.rst, results.py and notes/ on each design failure |
