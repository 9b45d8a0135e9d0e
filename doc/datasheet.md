# Speedbalun datasheet

Speedbalun converts the single-ended IF output of a mixer into a balanced pair for a fully differential channel filter. It is DC coupled, has 6 dB of differential gain, keeps its outputs within 3 degrees of opposite phase up to 20 MHz, and adds about 10 nV/rtHz at its input. It is built from sky130 1.8 V devices, runs from one supply of 1.62 to 1.98 V between -20 and 85 C, and draws 2.8 mA.

The input is level-shifted by an NMOS follower and drives a Park-Schaumann composite transconductor. A replica cell at REF carries the same DC current, and its copies are subtracted from the main cell's at each load node, so the composite's threshold sum and body effect cancel and the output offset is set by mismatch alone. res_high_po loads turn the currents into voltages about a common-mode node held at VCM by a feedback loop, and NMOS follower buffers drive the filter input. The composites' gate line VB comes from a loop that holds a composite replica's transconductance against a resistor as wide as the loads, so the gain follows the ratio of two matched resistors over process, temperature and supply. The block list, the level plan and the design record are in the README and in doc/notes.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | supply | 0 V | ground and substrate |
| IN | input | REF within the input window | IF input, for a source of about 1 kOhm; a gate, so it draws no DC current |
| REF | input | 0.9 V | DC level of the mixer output; high impedance, shared with the bias replica |
| VCM | input | 0.8 V | output common-mode reference; high impedance |
| OUTP | output | VCM | in phase with IN |
| OUTN | output | VCM | in opposite phase to IN |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| REF | | 0.9 | | V |
| VCM | | 0.8 | | V |
| source resistance at IN | | 1 | | kOhm |
| load on each output | | 0.5 pF and 20 kOhm to VSS | | |
| IN - REF for the gain row at every corner (input window) | -16.2 | 0 | 18.9 | mV |

The five corners of the specification are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high passives), ff_cold (1.98 V, -20 C, high passives), fs_hot (1.98 V, 85 C, low passives) and sf_cold (1.62 V, -20 C, high passives). Every figure was also run at forty crossings of process, temperature, supply and passives outside CI (doc/notes/crossings.md).

## Figures

Every figure below holds the specification's limit at every corner unless marked. The source column says what was simulated: extracted is the whole circuit with the drawn core extracted by Magic (capacitance only) and the other blocks as schematic, schematic is the whole circuit from the SPICE netlists, and model is the Python model of the Model section. The figures were made by `signoff run` on signoff/speedbalun.toml and signoff/margins.toml at commit a0e51eb and on signoff/core.toml at commit f2fbbba (the core is the same in both) on 2026-12-25. signoff's own tables label the extracted rows "schematic" (see signoff/pending).

| figure | unit | limit | source | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|---|
| gain at 1 MHz | dB | 4.5 to 7.5 | extracted | 6.06 | 5.62 | 6.39 | 6.31 | 5.66 |
| bandwidth (-3 dB) | MHz | at least 50 | extracted | 101 | 93.3 | 87.7 | 102 | 94.0 |
| phase error at 20 MHz | deg | at most 3 | extracted | 0.94 | 1.03 | 0.95 | 0.79 | 1.04 |
| input noise at 10 MHz | nV/rtHz | at most 15 | extracted | 10.9 | 10.5 | 10.1 | 11.5 | 10.5 |
| systematic output offset | mV | at most 3 | extracted | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| output offset sigma, 30 samples | mV | at most 4 | extracted | 2.46 | | | | |
| supply current | mA | at most 3 | extracted | 2.84 | | | | |
| common-mode loop phase margin | deg | at least 55 | extracted | 95.0 | 94.6 | 96.0 | 93.8 | 95.6 |
| start-up after a 10 us ramp | us | at most 2 | extracted | 0 | 1.04 | 0 | 0 | 1.79 |
| burst gain, 10 MHz OOK | dB | 4.5 to 7.5 | extracted | 6.04 | | | | |
| tone gain, 20 MHz | dB | 4.5 to 7.5 | extracted | 6.06 | 5.58 | 6.26 | 6.26 | 5.61 |
| imbalance at 20 MHz (stretch) | dB | at most 0.2 | extracted | 0.122 | 0.183 | 0.071 | 0.096 | 0.198 |
| THD at 5 MHz, 125 mV peak input (stretch, unmet) | dBc | at most -40 | extracted | -22.1 | -21.2 | -25.7 | -27.1 | -20.4 |
| model input noise against the transistors' | % | at most 15 | model | 0.078 | 0.28 | 0.15 | 0.068 | 0.25 |
| VB loop phase margin | deg | at least 55 | extracted | 63.8 | 66.6 | 63.2 | 65.0 | 70.3 |
| output follower loop phase margin | deg | at least 55 | extracted | 66.6 | 72.7 | 72.7 | 63.3 | 73.4 |
| flipped follower loop phase margin | deg | at least 55 | extracted | 60.5 | 60.9 | 63.8 | 60.9 | 61.6 |
| supply ripple to the output, 1 MHz | dB | at most -60 | extracted | -95.2 | -85.6 | -85.1 | -90.2 | -85.5 |
| supply ripple to the output, 20 MHz | dB | at most -40 | extracted | -62.8 | -59.4 | -58.1 | -55.6 | -58.2 |
| gain change, 1.62 to 1.98 V | dB | at most 0.25 | extracted | 0.10 | 0.13 | 0.14 | 0.73 (unmet) | 0.20 |
| cell current spread, 1.62 to 1.98 V | % | at most 5 | extracted | 3.36 | 3.46 | 3.66 | 11.7 (unmet) | 2.45 |
| gain, mean less and plus three sigma, 30 samples | dB | 4.5 to 7.5 | extracted | 5.29 to 6.98 | 4.84 to 6.52 | 5.60 to 7.29 | 5.31 to 7.41 | 4.94 to 6.51 |
| cell current, sigma over mean, 30 samples | | at most 0.025 | extracted | 0.0200 | | | | 0.0208 |
| composite headroom | mV | at least 100 | schematic | 403 | 571 | 438 | 124 | 645 |
| copy headroom | mV | at least 100 | schematic | 191 | 142 | 165 | 143 | 152 |
| sink headroom | mV | at least 100 | schematic | 215 | 193 | 247 | 162 | 254 |
| buffer headroom | mV | at least 100 | schematic | 202 | 181 | 222 | 155 | 240 |
| VB headroom (VDD - VB) | mV | at least 150 | schematic | 525 | 207 | 706 | 879 | 171 |
| core transconductance, bench bias lines | mS | 2.0 to 2.95 | extracted core alone | 2.72 | 2.82 | 2.86 | 2.56 | 2.84 |

The systematic offset is below 0.4 uV at every corner, since a capacitance-only extraction leaves the two cells' operating points equal. The margins hold over the input's 50 mV peak. The supply current is taken at tt, as the specification sets it.

The drawn core passes DRC in Magic's full rules and the kit's KLayout deck, matches its schematic in LVS (43 devices, 13 ports) and extracts 6136 fF of wiring on 44,407 um2.

![sb_core layout](sb_core.png)

## Supply

The gain changes by 0.10 to 0.20 dB from 1.62 to 1.98 V at the process and temperature of tt, ss_cold, ff_cold and sf_cold, and by 0.73 dB at those of fs_hot, against the 0.25 dB of the project's gain_supply row (bench gain_supply). The VB loop holds the composite's transconductance, not its current, so the main cell's current falls by 2.5 to 3.7 % as VDD rises at those four corners, which offsets the core's PMOS copies, whose output conductance falls with VDD. At fs, 85 C the loop's unit composite has about 0.12 V of drain room at 1.62 V, the cells run above three times its current, and the cell current moves by 11.7 %, against the 5 % of the cell_current_supply row. Both misses stand in signoff/pending (doc/notes/bias-centring.md).

Supply ripple reaches the differential output at -85.1 dB or less at 1 MHz and -55.6 dB or less at 20 MHz at every locked corner (bench ripple, IN at DC through its 1 kOhm source, REF driven), against the project's -60 and -40 dB rows. The input followers' and the bias replicas' drains are shielded by cascodes from VDDF, a line filtered from VDD with a corner near 100 kHz. The replica cell takes REF through about 1 kOhm, which matches the source at IN, since the ripple reaches both inputs through the followers' gate capacitance. The figures hold for a 1 kOhm source. At tt a 2 kOhm source gave -39.9 dB at 20 MHz and a 500 Ohm source -43.4 to -49.6 dB over the corners in a review run on the schematic of an earlier design, not from a row. Over mismatch the ripple rows do not hold (Mismatch section).

## Mismatch

A part is a mismatch sample at a corner. The table gives the mean and, in parentheses, the sigma of each figure over the 30 fixed-seed samples of the rows that judge them, from the `signoff run` of the Figures section at commit a0e51eb, tabulated by `python3 doc/mismatch.py` from the run folders. Every sample lies inside the alive window of its bench.

| figure | unit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|
| gain at 1 MHz | dB | 6.13 (0.28) | 5.68 (0.28) | 6.44 (0.28) | 6.36 (0.35) | 5.72 (0.26) |
| bandwidth | MHz | 101 (2.8) | 92.5 (3.5) | 87.1 (2.6) | 102 (1.4) | 93.3 (3.5) |
| phase error at 20 MHz | deg | 0.84 (0.45) | 0.91 (0.45) | 0.84 (0.47) | 0.70 (0.40) | 0.91 (0.47) |
| main cell current | uA | 239 (4.8) | 186 (4.2) | 190 (4.3) | 334 (7.4) | 184 (3.8) |
| signed output offset | mV | -0.96 (2.46) | | | | |

The gain's mean less and plus three sigma lies within 4.84 to 7.41 dB at the five corners (rows gain_mismatch), and the main cell current's sigma over mean is 2.0 % at tt and 2.1 % at sf_cold (rows cell_current_mismatch). Longer runs, from `make mismatch` outside CI, are below. The other rows (noise, loop margins, start-up, supply current) were not run over mismatch.

| run | corner | samples | figure |
|---|---|---|---|
| `make mismatch` at commit a0e51eb, ac | sf_cold | 200 | gain 5.13 to 6.36 dB, sigma 0.26 dB, three-sigma range 4.91 to 6.46 dB; cell current sigma over mean 2.33 %; phase error up to 6.81 degrees in one sample, the next 2.69 |
| `make mismatch` at commit a0e51eb, ac | fs_hot | 200 | gain 5.42 to 7.23 dB, sigma 0.33 dB, three-sigma range 5.32 to 7.29 dB; cell current sigma over mean 2.08 % |
| `make mismatch` at commit a0e51eb, offset with seed 7 | tt | 200 | output offset sigma 3.04 mV |
| `make mismatch` at commit a0e51eb, ripple | tt | 30 | supply ripple to the output -72.6 to -46.5 dB at 1 MHz (19 of 30 above -60 dB) and -70.3 to -38.9 dB at 20 MHz (1 of 30 above -40 dB) |

## Input window

The gain rows are taken with IN at REF. The composite runs near weak inversion, so its transconductance follows the exponential of the input and the small-signal gain moves with a DC offset between IN and REF. The table gives the range of IN - REF over which the gain at 1 MHz stays within the specification's 4.5 to 7.5 dB, from the window bench (benches/window.sp, 15 mV steps, interpolated) run with `signoff sim signoff/speedbalun.toml window` at commit a0e51eb on 2026-12-25 with the core extracted.

| corner | low end (mV) | high end (mV) | gain at IN = REF (dB) |
|---|---|---|---|
| tt | -23.7 | 25.9 | 6.06 |
| ss_cold | -30.6 | 18.9 | 5.62 |
| ff_cold | -16.2 | 27.7 | 6.39 |
| fs_hot | -23.3 | 34.8 | 6.31 |
| sf_cold | -35.7 | 24.3 | 5.66 |

Over all five corners the gain row holds for IN - REF between -16.2 and +18.9 mV (-12.2 to +7.1 mV before the gain was centred), so REF must still carry the mixer's DC level to within some millivolts. Below about -120 to -150 mV, by corner, the main cell starves and the gain collapses. The same exponential sets the THD of the Curves section.

## Model

model/speedbalun.py describes the converter by its equations, and model/blocks.py takes their parameters from four block benches in benches/model, run at the corner on the sign-off's own netlists (the core extracted). The model is the bench `model` of signoff/speedbalun.toml, run by `python3 -m model bench` at every corner.

| bench | blocks | what it gives the model |
|---|---|---|
| core.sp | sb_core with sb_bias, LP and LN held at the load level | the two paths' currents per volt of source from 100 kHz to 1 GHz, the follower gain A_in, the output admittance at LP, the input noise of the core and of the bias, and the output current change for a millivolt on each gate group and resistor |
| load.sp | sb_load with both sb_buf, the wires and the filter inputs, driven by a differential current | the load level, the differential load impedance, the buffers' gain, and the loads' noise |
| buffer.sp | one sb_buf with its filter input | the buffer's input noise and its output change for a millivolt on each device |
| circuit.sp | the whole circuit | the transistors' gain, phase error and input noise, for comparison |

The differential gain is 2 A_in gm R_L A_buf, where gm is each path's current per volt at the composite's gate, R_L the load with the core's output admittance across it, and A_buf the buffer gain. Each path is fitted by a gain, a pole pair and a delay between 5 and 300 MHz, the buffers between 100 kHz and 100 MHz, and the load by a resistor and a capacitor. The phase error and the imbalance are the angle and the ratio of the two paths. The input noise is the root sum of four terms: the core's and the bias's input noise, the loads' noise current over the differential transconductance, and the two buffers' input noise over the gain to LP and LN. The output offset sigma adds, in power, the kit's threshold mismatch of each gate group (its coefficient over the root of the gate area) and the head and body mismatch of each resistor, each times the output change that a millivolt on it gives.

| figure | unit | source | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| gain at 1 MHz | dB | model | 5.91 | 5.46 | 6.2 | 6.14 | 5.5 |
| gain at 1 MHz | dB | extracted | 6.06 | 5.62 | 6.39 | 6.31 | 5.66 |
| bandwidth | MHz | model | 96.8 | 87.2 | 83.9 | 99.1 | 90.4 |
| bandwidth | MHz | extracted | 101 | 93.3 | 87.7 | 102 | 94.0 |
| phase error at 20 MHz | deg | model | 1.34 | 1.67 | 1.37 | 1.1 | 1.56 |
| phase error at 20 MHz | deg | extracted | 0.936 | 1.03 | 0.946 | 0.784 | 1.03 |
| imbalance at 20 MHz | dB | model | 0.161 | 0.215 | 0.0996 | 0.152 | 0.237 |
| input noise at 10 MHz | nV/rtHz | model | 10.9 | 10.5 | 10.1 | 11.5 | 10.5 |
| input noise at 10 MHz | nV/rtHz | extracted | 10.9 | 10.5 | 10.1 | 11.5 | 10.5 |
| output offset sigma | mV | model | 3.01 | 2.82 | 3.04 | 3.33 | 2.81 |
| A_in | | model | 0.983 | 0.982 | 0.983 | 0.984 | 0.982 |
| gm | mS | model | 1.34 | 1.17 | 1.25 | 1.55 | 1.17 |
| R_L with the core's output | Ohm | model | 813 | 902 | 916 | 716 | 904 |
| A_buf | | model | 0.920 | 0.903 | 0.909 | 0.926 | 0.903 |
| core input noise | nV/rtHz | model | 9.85 | 9.4 | 9.18 | 10.4 | 9.4 |
| bias input noise | nV/rtHz | model | 0.018 | 0.04 | 0.04 | 0.059 | 0.041 |
| load noise at the input | nV/rtHz | model | 2.36 | 2.36 | 2.21 | 2.38 | 2.35 |
| buffer noise at the input | nV/rtHz | model | 3.95 | 4.02 | 3.64 | 4.13 | 4.05 |
| burst SNR, 100 uV peak, 4 MHz | dB | model | 9.87 | 10.2 | 10.5 | 9.41 | 10.2 |

The model's input noise lies within 0.28 % of the transistors' at every corner, against the 15 % of its row. Its gain lies 0.15 to 0.19 dB low. Its phase error lies 0.3 to 0.7 degrees above the transistors', because it takes each path with its outputs held and leaves out couplings between the blocks that the separate benches do not hold. Its imbalance (0.10 to 0.24 dB) is that of the two paths alone, and the transistors' outputs balance to within 0.07 to 0.20 dB. The offset sigma is the root sum of the groups. The model's 3.01 mV at tt compares with 2.46 mV from the row's 30 samples and 3.03 mV from 200 samples of another draw (doc/notes/offset-sigma.md).

The burst SNR passes a 2.048 ms wake-up burst (a 512-bit preamble and a 3584-bit address from a fixed seed, 2 Mb/s on a 10 MHz IF) through the model's gain, with input noise drawn from a seeded generator at the model's density, and takes the on-bit signal power over the noise power in a 4 MHz band about the IF. Its record against input level at every corner is in doc/records.md.

## Curves

The curves are drawn by doc/plots.py from the run folders of `make curves` at commit c311f19 on 2026-12-25 (the design of commit 4cedc0e), with the core extracted. They were not redrawn after VB moved to the constant-transconductance loop, so they show the earlier bias (gain 5.00 to 6.86 dB over the corners); the Figures section holds the current design's figures. doc/curves/README.md lists their benches and options.

Gain and phase error against frequency, at the five corners, with the limits of the gain and phase error rows.

![gain and phase error](plots/gain_phase.png)

Input-referred noise density, the 1 kOhm source made noiseless, with the noise row's limit at 10 MHz.

![input noise](plots/noise.png)

Untrimmed differential output offset of the 30 mismatch samples at tt.

![offset histogram](plots/offset.png)

Bias current, main cell current and output common mode after the 10 us supply ramp.

![start-up](plots/startup.png)

THD at 5 MHz against the differential output swing at tt, for inputs of 25 to 150 mV peak.

![THD](plots/thd.png)

Gain at 1 MHz against IN - REF, with the gain row's limits and the ends of each corner's window.

![input window](plots/window.png)

The model's burst SNR against input level at the five corners, from `make records`.

![burst SNR](plots/snr.png)

## Not met

The gain's change over the supply and the main cell current's spread over the supply miss at fs_hot (0.73 dB against 0.25 dB, 11.7 % against 5 %), because the VB loop's unit composite runs short of drain room at fs, 85 C, 1.62 V. Three recorded attempts at that drain room each lost another row (doc/notes/bias-centring.md).

The THD stretch row is not met. For the bench's 125 mV peak input at 5 MHz the transistors give -20.4 to -27.1 dBc against -40 dBc, because the composite runs near weak inversion and its transfer is exponential.

Over mismatch the supply-ripple rows do not hold at tt: 19 of 30 samples give more than -60 dB at 1 MHz (worst -46.5 dB) and 1 of 30 more than -40 dB at 20 MHz (-38.9 dB), because the two cells' offset moves with the supply. One of 200 samples at sf_cold gives a phase error of 6.8 degrees (the next 2.7), with the beta multiplier that sets NB, PB, PO and PC 32 % above its nominal current. The gain's sigma not carried by the cell current is about 0.19 dB against a 0.13 dB budget. Over 30 samples at sf_cold, 6 start-ups take longer than 2 us (at most 2.48 us). All stand in signoff/pending. Power-down and auto-reference are not built yet.
