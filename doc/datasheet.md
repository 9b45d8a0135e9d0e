# Speedbalun datasheet

Speedbalun converts the single-ended IF output of a mixer into a balanced pair for a fully differential channel filter. It is DC coupled, has 6 dB of differential gain, keeps its outputs within 3 degrees of opposite phase up to 20 MHz, and adds about 10 nV/rtHz at its input. It is built from sky130 1.8 V devices, runs from one supply of 1.62 to 1.98 V between -20 and 85 C, and draws 2.7 mA.

The input is level-shifted by an NMOS follower and drives a Park-Schaumann composite transconductor. A replica cell at REF carries the same DC current, and its copies are subtracted from the main cell's at each load node, so the composite's threshold sum and body effect cancel and the output offset is set by mismatch alone. res_high_po loads turn the currents into voltages about a common-mode node held at VCM by a feedback loop, and NMOS follower buffers drive the filter input. The block list, the level plan and the design record are in the README and in doc/notes.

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
| IN - REF for the gain row at every corner (input window) | -12.2 | 0 | 7.1 | mV |

The five corners of the specification are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high passives), ff_cold (1.98 V, -20 C, high passives), fs_hot (1.98 V, 85 C, low passives) and sf_cold (1.62 V, -20 C, high passives). Every figure was also run at forty crossings of process, temperature, supply and passives outside CI (doc/notes/crossings.md).

## Figures

Every figure below holds the specification's limit at every corner unless marked. The source column says what was simulated: extracted is the whole circuit with the drawn core extracted by Magic (capacitance only) and the other blocks as schematic, schematic is the whole circuit from the SPICE netlists, and model is the Python model of the Model section. The figures were made by `signoff run` on signoff/speedbalun.toml, signoff/core.toml and signoff/margins.toml at commit d469d29 on 2026-12-25 (the design of commit 4cedc0e). signoff's own tables label the extracted rows "schematic" (see signoff/pending).

| figure | unit | limit | source | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|---|
| gain at 1 MHz | dB | 4.5 to 7.5 | extracted | 6.08 | 5.18 | 5.90 | 6.86 | 5.00 |
| bandwidth (-3 dB) | MHz | at least 50 | extracted | 101 | 93.9 | 88.5 | 101 | 94.9 |
| phase error at 20 MHz | deg | at most 3 | extracted | 1.12 | 1.46 | 1.13 | 0.84 | 1.51 |
| input noise at 10 MHz | nV/rtHz | at most 15 | extracted | 10.9 | 10.9 | 10.5 | 11.1 | 11.0 |
| systematic output offset | mV | at most 3 | extracted | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| output offset sigma, 30 samples | mV | at most 4 | extracted | 3.51 | | | | |
| supply current | mA | at most 3 | extracted | 2.66 | | | | |
| common-mode loop phase margin | deg | at least 55 | extracted | 95.0 | 94.6 | 96.0 | 93.8 | 95.6 |
| start-up after a 10 us ramp | us | at most 2 | extracted | 0 | 1.01 | 0 | 0 | 1.25 |
| burst gain, 10 MHz OOK | dB | 4.5 to 7.5 | extracted | 6.07 | | | | |
| tone gain, 20 MHz | dB | 4.5 to 7.5 | extracted | 6.05 | 5.13 | 5.77 | 6.78 | 4.94 |
| imbalance at 20 MHz (stretch) | dB | at most 0.2 | extracted | 0.083 | 0.126 | 0.016 | 0.091 | 0.148 |
| THD at 0.5 Vpp, 5 MHz (stretch, unmet) | dBc | at most -40 | extracted | -19.8 | -19.4 | -19.4 | -20.3 | -19.3 |
| model input noise against the transistors' | % | at most 15 | model | 0.076 | 0.31 | 0.18 | 0.078 | 0.30 |
| VB loop phase margin | deg | at least 55 | extracted | 90.3 | 90.9 | 90.5 | 90.1 | 91.4 |
| output follower loop phase margin | deg | at least 55 | extracted | 66.7 | 72.7 | 72.7 | 63.3 | 73.3 |
| flipped follower loop phase margin | deg | at least 55 | extracted | 60.6 | 60.8 | 63.7 | 61.4 | 61.6 |
| supply ripple to the output, 1 MHz | dB | at most -60 | extracted | -95.8 | -86.4 | -85.8 | -89.1 | -86.6 |
| supply ripple to the output, 20 MHz | dB | at most -40 | extracted | -63.1 | -60.9 | -59.7 | -55.3 | -59.8 |
| cell current spread, 1.62 to 1.98 V | % | at most 5 | extracted | 1.84 | 3.40 | 2.02 | 0.75 | 3.36 |
| composite headroom | mV | at least 100 | schematic | 403 | 569 | 436 | 125 | 642 |
| copy headroom | mV | at least 100 | schematic | 190 | 153 | 177 | 140 | 168 |
| sink headroom | mV | at least 100 | schematic | 215 | 193 | 247 | 162 | 254 |
| buffer headroom | mV | at least 100 | schematic | 202 | 184 | 226 | 151 | 245 |
| VB headroom (VDD - VB) | mV | at least 150 | schematic | 525 | 212 | 711 | 871 | 178 |
| core transconductance, bench bias lines | mS | 2.0 to 2.95 | extracted core alone | 2.72 | 2.82 | 2.86 | 2.56 | 2.84 |

The systematic offset is below 0.4 uV at every corner, since a capacitance-only extraction leaves the two cells' operating points equal. Draws of 200 samples on an earlier design are in doc/notes/offset-sigma.md. The margins hold over the input's 50 mV peak. The supply current is taken at tt, as the specification sets it.

The drawn core passes DRC in Magic's full rules and the kit's KLayout deck, matches its schematic in LVS (43 devices, 13 ports) and extracts 6136 fF of wiring on 44,407 um2.

![sb_core layout](sb_core.png)

## Supply

The main cell's current moves by 0.75 to 3.4 % as VDD is swept from 1.62 to 1.98 V at each locked corner's process and temperature, and by at most 3.9 % at the crossings, against the 5 % of the project's cell_current_supply row (bench bias_supply). Every PMOS copy of PB in sb_bias is cascoded, and the VB source's reference has its drain held at VB. The gain still rises by 0.4 to 0.8 dB from 1.62 to 1.98 V at equal process and temperature, through the composite's transconductance, and stays within 5.00 to 6.86 dB at every crossing.

Supply ripple reaches the differential output at -83.7 dB or less at 1 MHz and -53.5 dB or less at 20 MHz at every corner and crossing (bench ripple, IN at DC through its 1 kOhm source, REF driven), against the project's -60 and -40 dB rows. The input followers' and the bias replica's drains are shielded by cascodes from VDDF, a line filtered from VDD with a corner near 100 kHz. The replica cell takes REF through about 1 kOhm, which matches the source at IN, since the ripple reaches both inputs through the followers' gate capacitance. The figures hold for a 1 kOhm source. At tt a 2 kOhm source gives -39.9 dB at 20 MHz and a 500 Ohm source -43.4 to -49.6 dB over the corners; these come from a review run on the schematic before the bias was held against the supply, not from a row.

## Input window

The gain rows are taken with IN at REF. The composite runs near weak inversion, so its transconductance follows the exponential of the input and the small-signal gain moves by about 0.06 dB a millivolt of DC offset between IN and REF. The table gives the range of IN - REF over which the gain at 1 MHz stays within the specification's 4.5 to 7.5 dB, from the window bench (benches/window.sp, 15 mV steps, interpolated) run by `make curves` at commit c311f19 on 2026-12-25 (the design of commit 4cedc0e) with the core extracted.

| corner | low end (mV) | high end (mV) | gain at IN = REF (dB) |
|---|---|---|---|
| tt | -23.0 | 25.4 | 6.08 |
| ss_cold | -32.9 | 9.6 | 5.18 |
| ff_cold | -23.1 | 20.3 | 5.90 |
| fs_hot | -12.2 | 44.1 | 6.86 |
| sf_cold | -35.2 | 7.1 | 5.00 |

Over all five corners the gain row holds for IN - REF between -12.2 and +7.1 mV only, so REF must carry the mixer's DC level to within a few millivolts. Below about -120 to -150 mV, by corner, the main cell starves and the gain collapses. The same exponential sets the THD of the Curves section.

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
| gain at 1 MHz | dB | model | 5.93 | 5.03 | 5.73 | 6.68 | 4.85 |
| gain at 1 MHz | dB | extracted | 6.08 | 5.18 | 5.90 | 6.86 | 5.00 |
| bandwidth | MHz | model | 96.9 | 87.8 | 84.6 | 97.8 | 91.1 |
| bandwidth | MHz | extracted | 101 | 93.9 | 88.5 | 101 | 94.9 |
| phase error at 20 MHz | deg | model | 1.82 | 2.02 | 1.82 | 1.45 | 1.99 |
| phase error at 20 MHz | deg | extracted | 1.11 | 1.46 | 1.12 | 0.83 | 1.50 |
| imbalance at 20 MHz | dB | model | 0.17 | 0.19 | 0.085 | 0.18 | 0.21 |
| input noise at 10 MHz | nV/rtHz | model | 10.9 | 10.8 | 10.5 | 11.1 | 11.0 |
| input noise at 10 MHz | nV/rtHz | extracted | 10.9 | 10.9 | 10.5 | 11.1 | 11.0 |
| output offset sigma | mV | model | 3.01 | 2.74 | 2.94 | 3.48 | 2.69 |
| A_in | | model | 0.983 | 0.982 | 0.983 | 0.984 | 0.982 |
| gm | mS | model | 1.35 | 1.11 | 1.18 | 1.66 | 1.09 |
| R_L with the core's output | Ohm | model | 813 | 903 | 917 | 715 | 906 |
| A_buf | | model | 0.920 | 0.903 | 0.909 | 0.926 | 0.903 |
| core input noise | nV/rtHz | model | 9.84 | 9.65 | 9.45 | 10.1 | 9.78 |
| bias input noise | nV/rtHz | model | 0.017 | 0.040 | 0.041 | 0.059 | 0.042 |
| load noise at the input | nV/rtHz | model | 2.35 | 2.48 | 2.34 | 2.23 | 2.54 |
| buffer noise at the input | nV/rtHz | model | 3.94 | 4.22 | 3.84 | 3.88 | 4.36 |
| burst SNR, 100 uV peak, 4 MHz | dB | model | 9.89 | 9.92 | 10.2 | 9.72 | 9.77 |

The model's input noise lies within 0.32 % of the transistors' at every corner, against the 15 % of its row. Its gain lies 0.15 to 0.18 dB low. Its phase error lies 0.5 to 0.7 degrees above the transistors', because it takes each path with its outputs held and leaves out couplings between the blocks that the separate benches do not hold. A run of the whole circuit at tt outside CI gave 1.80 degrees between LP and LN and 1.25 degrees at the outputs (doc/notes/model-path-fit.md). Its imbalance (0.085 to 0.21 dB) is that of the two paths alone, and the transistors' outputs balance to within 0.016 to 0.148 dB. The offset sigma is the root sum of the groups. At tt the composite PMOS of each cell gives 1.20 mV, the bottom device 0.70 mV, the PMOS mirror output devices 0.65 mV and the flipped followers 0.65 mV. The model's 3.01 mV at tt compares with 3.51 mV from the 30-sample mismatch run of the same design; the group shares above were taken on an earlier design.

The burst SNR passes a 2.048 ms wake-up burst (a 512-bit preamble and a 3584-bit address from a fixed seed, 2 Mb/s on a 10 MHz IF) through the model's gain, with input noise drawn from a seeded generator at the model's density, and takes the on-bit signal power over the noise power in a 4 MHz band about the IF. Its record against input level at every corner is in doc/records.md.

## Curves

The curves are drawn by doc/plots.py from the run folders of `make curves` at commit c311f19 on 2026-12-25 (the design of commit 4cedc0e), with the core extracted. doc/curves/README.md lists their benches and options.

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

The THD stretch row is not met. At 0.5 Vpp of differential output and 5 MHz the transistors give -19.3 to -20.3 dBc against -40 dBc, because the composite runs near weak inversion and its transfer is exponential.

The rows hold at the nominal corners, but two do not hold over mismatch. At sf_cold, 30 fixed-seed samples give a gain of 2.74 to 6.99 dB, because the beta multiplier's current varies by 9.6 % (sigma) and the cell's by 15 %. At tt, 18 of 30 samples give more than -60 dB of supply ripple at 1 MHz (worst -48.1 dB), because the two cells' offset moves with the supply. Both are in signoff/pending and doc/notes/bias-mismatch.md. Power-down and auto-reference are not built yet.
