# Speedbalun datasheet

Speedbalun converts the single-ended IF output of a mixer into a balanced pair for a fully differential channel filter. It is DC coupled, has 6 dB of differential gain, keeps its outputs within 3 degrees of opposite phase up to 20 MHz, and adds about 10 nV/rtHz at its input. It is built from sky130 1.8 V devices, runs from one supply of 1.62 to 1.98 V between -20 and 85 C, and draws 2.8 mA. A power-down pin turns it off to a few nA at tt, and an on-chip low-pass from IN lets REF be left open (Modes section).

The input is level-shifted by an NMOS follower and drives a Park-Schaumann composite transconductor. A replica cell at REF carries the same DC current, and its copies are subtracted from the main cell's at each load node, so the composite's threshold sum and body effect cancel and the output offset is set by mismatch alone. res_high_po loads turn the currents into voltages about a common-mode node held at VCM by a feedback loop, and NMOS follower buffers drive the filter input. The composites' gate line VB comes from a loop that holds a composite replica's transconductance against a resistor as wide as the loads, so the gain follows the ratio of two matched resistors over process, temperature and supply. The block list, the level plan and the design record are in the README and in doc/notes.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | supply | 0 V | ground and substrate |
| IN | input | REF within the input window | IF input, for a source of about 1 kOhm; a gate, so it draws no DC current |
| REF | input | 0.9 V, or left open | DC level of the mixer output; high impedance, shared with the bias replica; left open, it follows IN's DC level through sb_ref |
| VCM | input | 0.8 V | output common-mode reference; high impedance |
| OUTP | output | VCM | in phase with IN |
| OUTN | output | VCM | in opposite phase to IN |
| PD | input | 0 or VDD, CMOS | power-down, high = off; must be driven |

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

Every figure below holds the specification's limit at every corner unless marked. The source column says what was simulated: extracted is the whole circuit with the drawn core extracted by Magic (capacitance only) and the other blocks as schematic, schematic is the whole circuit from the SPICE netlists, and model is the Python model of the Model section. The figures were made by `signoff run` on signoff/speedbalun.toml, signoff/margins.toml and signoff/core.toml on the design of commit 201854c on 2026-12-25. signoff's own tables label the extracted rows "schematic" (see signoff/pending). The Z follower loop's row comes from `signoff sim signoff/speedbalun.toml zloop` on the design of commit b94d134, which adds a low-pass at the follower's gate to the loop's compensation of commit 043deaa. doc/notes/z-loop-compensation.md gives the rows that these changes move, run on that design at the five corners: the start-up at sf_cold reads 0.71 us and the wake 0.73 to 1.56 us; the other figures in the tables were not run again. The three mismatch rows (offset_sigma, gain_mismatch, cell_current_mismatch) come from `.ci/run` on a clean clone of commit ecc01b5: the gate low-pass's two devices moved the fixed-seed draws of every sample, and the cell current's sigma over mean now misses its 2.5 % (signoff/pending).

| figure | unit | limit | source | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|---|
| gain at 1 MHz | dB | 4.5 to 7.5 | extracted | 6.05 | 5.60 | 6.38 | 6.30 | 5.65 |
| bandwidth (-3 dB) | MHz | at least 50 | extracted | 101 | 93.0 | 87.5 | 102 | 93.7 |
| phase error at 20 MHz | deg | at most 3 | extracted | 0.96 | 1.07 | 0.97 | 0.81 | 1.07 |
| input noise at 10 MHz | nV/rtHz | at most 15 | extracted | 10.9 | 10.5 | 10.2 | 11.5 | 10.5 |
| systematic output offset | mV | at most 3 | extracted | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| output offset sigma, 30 samples | mV | at most 4 | extracted | 2.27 | | | | |
| supply current | mA | at most 3 | extracted | 2.84 | | | | |
| common-mode loop phase margin | deg | at least 55 | extracted | 95.0 | 94.6 | 96.0 | 93.8 | 95.6 |
| start-up after a 10 us ramp | us | at most 2 | extracted | 0 | 0 | 0 | 0 | 0.75 |
| burst gain, 10 MHz OOK | dB | 4.5 to 7.5 | extracted | 6.03 | | | | |
| tone gain, 20 MHz | dB | 4.5 to 7.5 | extracted | 6.05 | 5.57 | 6.26 | 6.26 | 5.61 |
| imbalance at 20 MHz (stretch) | dB | at most 0.2 | extracted | 0.127 | 0.188 | 0.074 | 0.100 | 0.204 (unmet) |
| THD at 5 MHz, 125 mV peak input (stretch, unmet) | dBc | at most -40 | extracted | -22.2 | -23.7 | -25.3 | -27.1 | -20.2 |
| model input noise against the transistors' | % | at most 15 | model | 0.15 | 0.35 | 0.22 | 0.018 | 0.32 |
| VB loop phase margin | deg | at least 55 | extracted | 63.8 | 66.6 | 63.2 | 65.0 | 70.3 |
| output follower loop phase margin | deg | at least 55 | extracted | 66.5 | 72.6 | 72.6 | 63.2 | 73.3 |
| flipped follower loop phase margin | deg | at least 55 | extracted | 60.5 | 60.9 | 63.8 | 60.9 | 61.6 |
| bias Z follower loop phase margin | deg | at least 55 | extracted | 82.0 | 87.7 | 89.0 | 76.6 | 86.9 |
| supply ripple to the output, 1 MHz | dB | at most -60 | extracted | -94.7 | -85.6 | -85.1 | -90.6 | -85.6 |
| supply ripple to the output, 20 MHz | dB | at most -40 | extracted | -64.0 | -59.4 | -58.2 | -55.9 | -58.2 |
| gain change, 1.62 to 1.98 V | dB | at most 0.25 | extracted | 0.11 | 0.13 | 0.14 | 0.72 (unmet) | 0.23 |
| cell current spread, 1.62 to 1.98 V | % | at most 5 | extracted | 3.36 | 3.46 | 3.66 | 11.6 (unmet) | 2.45 |
| gain, mean less and plus three sigma, 30 samples | dB | 4.5 to 7.5 | extracted | 5.21 to 6.98 | 4.64 to 6.59 | 5.49 to 7.33 | 5.35 to 7.38 | 4.72 to 6.60 |
| cell current, sigma over mean, 30 samples (unmet) | | at most 0.025 | extracted | 0.0257 | | | | 0.0290 |
| power-down supply current, operating point | uA | at most 1 at tt, 10 | extracted | 0.0038 | 0.0006 | 0.0018 | 1.77 | 0.0007 |
| power-down supply current after 1 ms | uA | at most 1 at tt, 10 | extracted | 0.0046 | 0.0013 | 0.0026 | 1.77 | 0.0014 |
| wake from PD falling, REF driven | us | at most 2 | extracted | 1.02 | 1.41 | 1.21 | 0.77 | 1.48 |
| entry from PD rising | us | at most 1 | extracted | 0.051 | 0.052 | 0.048 | 0.048 | 0.049 |
| gain moved by sb_ref, REF driven | dB | at most 0.05 | extracted | 0.0079 | 0.0074 | 0.0069 | 0.0090 | 0.0071 |
| input noise moved by sb_ref, REF driven | nV/rtHz | at most 0.2 | extracted | 0.011 | 0.010 | 0.009 | 0.013 | 0.010 |
| composite headroom | mV | at least 100 | schematic | 403 | 571 | 438 | 124 | 645 |
| copy headroom | mV | at least 100 | schematic | 191 | 142 | 165 | 143 | 152 |
| sink headroom | mV | at least 100 | schematic | 215 | 193 | 247 | 162 | 255 |
| buffer headroom | mV | at least 100 | schematic | 202 | 181 | 223 | 155 | 240 |
| VB headroom (VDD - VB) | mV | at least 150 | schematic | 525 | 207 | 706 | 879 | 171 |
| core transconductance, bench bias lines | mS | 2.0 to 2.95 | extracted core alone | 2.72 | 2.82 | 2.86 | 2.56 | 2.84 |

The systematic offset is below 0.4 uV at every corner, since a capacitance-only extraction leaves the two cells' operating points equal. The margins hold over the input's 50 mV peak. The supply current is taken at tt, as the specification sets it.

The drawn core passes DRC in Magic's full rules and the kit's KLayout deck, matches its schematic in LVS (43 devices, 14 ports) and extracts 6134 fF of wiring on 44,407 um2. Its fourteenth port, VDDM, feeds the two PMOS mirrors from power-down's header.

![sb_core layout](sb_core.png)

## Supply

The gain changes by 0.10 to 0.20 dB from 1.62 to 1.98 V at the process and temperature of tt, ss_cold, ff_cold and sf_cold, and by 0.72 dB at those of fs_hot, against the 0.25 dB of the project's gain_supply row (bench gain_supply). The VB loop holds the composite's transconductance, not its current, so the main cell's current falls by 2.5 to 3.7 % as VDD rises at those four corners, which offsets the core's PMOS copies, whose output conductance falls with VDD. At fs, 85 C the loop's unit composite has about 0.12 V of drain room at 1.62 V, the cells run above three times its current, and the cell current moves by 11.7 %, against the 5 % of the cell_current_supply row. Both misses stand in signoff/pending (doc/notes/bias-centring.md).

Supply ripple reaches the differential output at -85.1 dB or less at 1 MHz and -55.6 dB or less at 20 MHz at every locked corner (bench ripple, IN at DC through its 1 kOhm source, REF driven), against the project's -60 and -40 dB rows. The input followers' and the bias replicas' drains are shielded by cascodes from VDDF, a line filtered from VDD with a corner near 100 kHz. The replica cell takes REF through about 1 kOhm, which matches the source at IN, since the ripple reaches both inputs through the followers' gate capacitance. The figures hold for a 1 kOhm source. At tt a 2 kOhm source gave -39.9 dB at 20 MHz and a 500 Ohm source -43.4 to -49.6 dB over the corners in a review run on the schematic of an earlier design, not from a row. Over mismatch the ripple rows do not hold (Mismatch section).

## Mismatch

A part is a mismatch sample at a corner. The table gives the mean and, in parentheses, the sigma of each figure over the 30 fixed-seed samples of the rows that judge them, from the `signoff run` of the Figures section, tabulated by `python3 doc/mismatch.py build/signoff/speedbalun/spec ac.gain_db ac.bw_mhz ac.phase_err_deg ac.cell_ua offset.vos_mv`. Every sample lies inside the alive window of its bench.

| figure | unit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|
| gain at 1 MHz | dB | 6.06 (0.25) | 5.58 (0.27) | 6.37 (0.26) | 6.32 (0.30) | 5.63 (0.27) |
| bandwidth | MHz | 100 (1.8) | 92.1 (2.3) | 86.8 (1.8) | 102 (0.83) | 92.8 (2.3) |
| phase error at 20 MHz | deg | 1.07 (0.50) | 1.17 (0.51) | 1.08 (0.54) | 0.90 (0.44) | 1.18 (0.54) |
| main cell current | uA | 237 (5.0) | 184 (4.8) | 189 (4.3) | 333 (7.3) | 182 (4.4) |
| signed output offset | mV | 0.32 (2.57) | | | | |

The gain's mean less and plus three sigma lies within 4.64 to 7.38 dB at the five corners (rows gain_mismatch), and the main cell current's sigma over mean is 2.57 % at tt and 2.90 % at sf_cold, above the row's 2.5 % (rows cell_current_mismatch, `.ci/run` on commit ecc01b5; 2.1 and 2.4 % on the draws before the Z follower's gate low-pass, whose devices carry no DC current). The table below is from commit 201854c, before the draws moved. The power-down devices changed the draws of every sample, so these figures differ from the earlier design's by more than the design does. The start-up over 30 samples at sf_cold takes 0.28 to 0.78 us (`signoff sim signoff/speedbalun.toml startup --corner sf_cold --samples 30` on the design of commit f0b0dad). Over 60 samples each at ss_cold and sf_cold the VB start-up lets go in every sample and no sample oscillates: K2 sits at most 0.0038 % below VDD and the main cell's swing is at most 0.00013 % (`signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold` on the design of commit f0b0dad). Held at its threshold, the release comparator lets go at 66.0 to 89.2 % at ss_cold and 63.5 to 87.4 % at sf_cold of the settled sense current over those samples (doc/notes/startup-release.md). Longer runs, from `make mismatch` outside CI, are below; they were made at commit a0e51eb, before power-down, and were not repeated. The Z follower's loop in sb_bias gave 76.2 to 79.5 degrees over 20 samples at fs_hot in a run outside CI, on the design before the low-pass at its gate (doc/notes/z-loop-compensation.md). The other rows (noise, the other loop margins, supply current, the modes' rows) were not run over mismatch.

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

## Modes

### Power-down

PD high turns the converter off. One inverter in sb_bias makes PDB, and kit switches hold every bias line at the rail that turns its devices off: PB, PO and the VB amplifier's mirror to VDD, and NB, NC, VB, the multiplier's diode, the start-up node, Z and the VB loop's shunt gate to VSS. The start-up chain's first gate is PD, so the chain draws nothing, and a high-threshold PMOS header (700/0.15) cuts the core's PMOS mirrors from VDD through the core's port VDDM, because their LVT devices of 0.35 um leak about 0.44 uA/um at fs, 85 C with VGS = 0. An NMOS in sb_load pulls VCMX to VSS, so LP, LN, the buffers' midpoints and the outputs are held low. PD is a CMOS input that must be driven to VSS or VDD: at mid-rail every switch is half on and the converter draws about 1 mA. With PD driven to 1.8 V on a 1.98 V supply the current at fs_hot is 2.24 uA (one run of the power_down bench outside the rows).

| figure | unit | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| supply current, PD high, operating point | uA | 1 at tt, 10 | 0.0038 | 0.0006 | 0.0018 | 1.77 | 0.0007 |
| supply current, after 1 ms with PD high | uA | 1 at tt, 10 | 0.0046 | 0.0013 | 0.0026 | 1.77 | 0.0014 |
| wake, REF driven | us | 2 | 1.02 | 1.41 | 1.21 | 0.77 | 1.48 |
| entry | us | 1 | 0.051 | 0.052 | 0.048 | 0.048 | 0.049 |

The figures come from the power_down bench (benches/power_down.sp) in the `signoff run` of the Figures section. PD comes from a kit inverter on a supply of its own, so the converter's current excludes the driver's. The wake runs from PD falling through half the supply until the main cell's current stays within 10 % and the differential output within 2 mV of their settled values; it starts from the operating point with PD high, which stands for the longest power-down. Entry runs from PD rising until the supply current stays below 1 % of its running value. After a wake the main cell's current overshoots by up to 68 % for about 250 ns at ff_cold while VB arrives. Toggling PD during the supply ramp, or holding it high through power-up, leaves the converter settled within 0.32 us of the ramp's end or 1.24 us of PD falling (doc/notes/power-down.md).

### Auto-reference

sb_ref puts a res_high_po of about 1.1 MOhm from IN to REF and a 16 pF MIM capacitor from REF to VSS, a corner of 6.9 to 11.2 kHz over the corners. When REF is driven, the resistor only loads IN. When REF is left open it follows IN's DC level, so the mixer's DC offset no longer moves the gain, and the gain falls away below the corner.

| figure | unit | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| gain at 1 MHz, IN at 0.88 to 0.92 V | dB | 4.5 to 7.5 | 5.91 to 6.19 | 5.49 to 5.71 | 6.23 to 6.52 | 6.06 to 6.51 | 5.56 to 5.74 |
| phase error at 20 MHz | deg | at most 3 | 0.92 to 1.00 | 1.00 to 1.12 | 0.94 to 1.00 | 0.72 to 0.88 | 1.04 to 1.10 |
| input noise at 10 MHz | nV/rtHz | at most 15 | 10.9 to 11.1 | 10.5 to 10.7 | 10.1 to 10.3 | 11.4 to 11.8 | 10.5 to 10.7 |
| settling after a 20 mV step of IN's DC level | us | at most 100 | 54.3 | 63.9 | 70.1 | 43.3 | 65.9 |
| wake, REF open | us | at most 100 | 59.1 | 70.0 | 81.4 | 50.1 | 68.2 |
| gain cost of a 2 MHz IF | dB | at most 0.1 | 0.0002 | 0.0003 | 0.0003 | 0.0002 | 0.0003 |
| phase cost of a 2 MHz IF | deg | at most 0.5 | 0.26 | 0.22 | 0.21 | 0.34 | 0.22 |
| low corner of the gain | kHz | | 8.8 | 7.3 | 6.9 | 11.2 | 7.1 |
| supply ripple to the output, 20 MHz | dB | at most -40 | -45.1 | -45.9 | -46.0 | -44.3 | -45.3 |
| supply ripple to the output, 1 MHz (unmet) | dB | at most -60 | -50.6 | -51.9 | -52.3 | -48.0 | -52.9 |

The rows stand in signoff/autoref.toml, which leaves REF open and judges each row of the specification and the ripple rows at IN's DC level of 0.88, 0.90 and 0.92 V, and its margins in signoff/autoref_margins.toml; both were run by `signoff run` on the design of commit 201854c, except the two ripple rows, which come from `signoff sim signoff/autoref.toml ripple` on the design of commit b94d134 (the worst of the three levels), and the low corner comes from the modes_gain bench of doc/curves/curves.toml. The margins hold at every level (SIGNOFF PASS), the tightest being the VB headroom at sf_cold with IN at 0.92 V and the composite margin at fs_hot with IN at 0.88 V. The rows read from an operating point hold: gain, bandwidth, phase error, noise, the loop margins and the model.

The mode does not yet meet its rows after power-up. As the supply ramps, the followers whose gates sit at REF give up channel charge to the capacitor, REF ends 100 to 126 mV above IN, and the low-pass takes 45 to 70 us to bring it back. Every row read within about 12 us of power-up misses with REF open: start-up 3.9 to 5.7 us, offset and the function rows, and the supply current read 11 us after the ramp. The 1 MHz supply ripple misses too, because the replica cell puts about 130 nA per volt of ripple into REF, and the bias follower a smaller share through the low-pass at its gate. A wake from a REF that has fallen while power-down lasted, as when the mixer lets IN go, takes 121 to 156 us by the review's estimate. Until these are mended, REF should be driven wherever the converter must work within 100 us of power-up. The misses, their causes and the attempt at a mend are in doc/notes/auto-reference.md and signoff/pending.

## Model

model/speedbalun.py describes the converter by its equations, and model/blocks.py takes their parameters from five block benches in benches/model, run at the corner on the sign-off's own netlists (the core extracted). The model is the bench `model` of signoff/speedbalun.toml, run by `python3 -m model bench --no-offset` at every corner; the offset groups come from `make records`, which runs it with them. With `--reference open` it takes REF as the low-pass's output: the replica then sees IN through sb_ref, and the resistor's noise enters through the source and the capacitor.

| bench | blocks | what it gives the model |
|---|---|---|
| core.sp | sb_core with sb_bias, LP and LN held at the load level | the two paths' currents per volt of source from 100 kHz to 1 GHz, the follower gain A_in, the output admittance at LP, the input noise of the core and of the bias, and the output current change for a millivolt on each gate group and resistor |
| load.sp | sb_load with both sb_buf, the wires and the filter inputs, driven by a differential current | the load level, the differential load impedance, the buffers' gain, and the loads' noise |
| buffer.sp | one sb_buf with its filter input | the buffer's input noise and its output change for a millivolt on each device |
| reference.sp | sb_ref twice, REF held and open | the low-pass's resistance and capacitance |
| circuit.sp | the whole circuit, REF driven or open as the model is | the transistors' gain, phase error and input noise, for comparison |

The differential gain is 2 A_in gm R_L A_buf, where gm is each path's current per volt at the composite's gate, R_L the load with the core's output admittance across it, and A_buf the buffer gain. Each path is fitted by a gain, a pole pair and a delay between 5 and 300 MHz, the buffers between 100 kHz and 100 MHz, and the load by a resistor and a capacitor. The phase error and the imbalance are the angle and the ratio of the two paths. The input noise is the root sum of five terms: the core's and the bias's input noise, the loads' noise current over the differential transconductance, the two buffers' input noise over the gain to LP and LN, and sb_ref's resistor, whose 4kTR in series between the 1 kOhm source and REF appears as IN - REF. IN and REF per volt of the source are R/(Rs + R) and 0 with REF driven, and (R + Zc)/(Rs + R + Zc) and Zc/(Rs + R + Zc) with REF open; the replica's paths are the main cell's with the outputs swapped, so the gain takes their difference. The output offset sigma adds, in power, the kit's threshold mismatch of each gate group (its coefficient over the root of the gate area) and the head and body mismatch of each resistor, each times the output change that a millivolt on it gives.

| figure | unit | source | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| gain at 1 MHz | dB | model | 5.90 | 5.44 | 6.20 | 6.13 | 5.48 |
| gain at 1 MHz | dB | extracted | 6.05 | 5.60 | 6.38 | 6.30 | 5.65 |
| bandwidth | MHz | model | 97.0 | 87.3 | 83.9 | 99.3 | 90.4 |
| bandwidth | MHz | extracted | 101 | 93.0 | 87.5 | 102 | 93.7 |
| phase error at 20 MHz | deg | model | 1.41 | 1.62 | 1.38 | 1.22 | 1.58 |
| phase error at 20 MHz | deg | extracted | 0.961 | 1.06 | 0.968 | 0.807 | 1.07 |
| imbalance at 20 MHz | dB | model | 0.168 | 0.216 | 0.103 | 0.163 | 0.244 |
| input noise at 10 MHz | nV/rtHz | model | 10.9 | 10.5 | 10.1 | 11.5 | 10.5 |
| input noise at 10 MHz | nV/rtHz | extracted | 10.9 | 10.5 | 10.1 | 11.5 | 10.5 |
| output offset sigma, design of commit a0e51eb | mV | model | 3.01 | 2.82 | 3.04 | 3.33 | 2.81 |
| A_in | | model | 0.983 | 0.982 | 0.983 | 0.984 | 0.982 |
| gm | mS | model | 1.34 | 1.17 | 1.25 | 1.55 | 1.17 |
| R_L with the core's output | Ohm | model | 813 | 902 | 916 | 716 | 904 |
| A_buf | | model | 0.920 | 0.903 | 0.909 | 0.926 | 0.903 |
| core input noise | nV/rtHz | model | 9.85 | 9.40 | 9.18 | 10.4 | 9.40 |
| bias input noise | nV/rtHz | model | 0.018 | 0.040 | 0.040 | 0.059 | 0.041 |
| load noise at the input | nV/rtHz | model | 2.36 | 2.36 | 2.21 | 2.38 | 2.35 |
| buffer noise at the input | nV/rtHz | model | 3.96 | 4.02 | 3.64 | 4.14 | 4.06 |
| sb_ref's resistor noise at the input, REF driven | nV/rtHz | model | 0.123 | 0.109 | 0.105 | 0.143 | 0.107 |
| sb_ref resistance | kOhm | model | 1095 | 1181 | 1263 | 965 | 1221 |
| sb_ref capacitance | pF | model | 16.3 | 18.2 | 18.2 | 14.5 | 18.2 |
| burst SNR, 100 uV peak, 4 MHz | dB | model | 9.87 | 10.2 | 10.5 | 9.41 | 10.2 |

The model's input noise lies within 0.35 % of the transistors' at every corner with REF driven and within 0.9 % with REF open (signoff/autoref.toml), against the 15 % of its row. Its gain lies 0.15 to 0.18 dB low. Its phase error lies 0.4 to 0.6 degrees above the transistors', because it takes each path with its outputs held and leaves out couplings between the blocks that the separate benches do not hold. Its imbalance (0.10 to 0.24 dB) is that of the two paths alone, and the transistors' outputs balance to within 0.07 to 0.20 dB. The offset sigma is the root sum of the groups; it comes from `make records` and was last made on the design of commit a0e51eb, before power-down. The model's 3.01 mV at tt compares with 2.46 mV from the row's 30 samples then and 3.03 mV from 200 samples of another draw (doc/notes/offset-sigma.md).

The burst SNR passes a 2.048 ms wake-up burst (a 512-bit preamble and a 3584-bit address from a fixed seed, 2 Mb/s on a 10 MHz IF) through the model's gain, with input noise drawn from a seeded generator at the model's density, and takes the on-bit signal power over the noise power in a 4 MHz band about the IF. Its record against input level at every corner is in doc/records.md.

## Curves

The curves are drawn by doc/plots.py from the run folders of `make curves` at commit c311f19 on 2026-12-25 (the design of commit 4cedc0e), with the core extracted. They were not redrawn after VB moved to the constant-transconductance loop, so they show the earlier bias (gain 5.00 to 6.86 dB over the corners); the Figures section holds the current design's figures. The two curves of the modes, at the end, are of the design of commit 201854c: the wake from the power_down runs of the Figures section, and the gain in both modes from `signoff sim doc/curves/curves.toml modes_gain` at the five corners, drawn by `python3 doc/plots.py wake modes`. doc/curves/README.md lists their benches and options.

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

PD, the main cell's current and the differential output as PD falls at 1 us, REF driven; the wake row's limit falls at 3 us.

![wake](plots/wake.png)

The differential gain from 100 Hz to 100 MHz with REF driven (solid) and left open (dashed), IN at 0.9 V.

![gain in both modes](plots/modes_gain.png)

## Not met

The gain's change over the supply and the main cell current's spread over the supply miss at fs_hot (0.72 dB against 0.25 dB, 11.6 % against 5 %), because the VB loop's unit composite runs short of drain room at fs, 85 C, 1.62 V. Three recorded attempts at that drain room each lost another row (doc/notes/bias-centring.md).

The THD stretch row is not met. For the bench's 125 mV peak input at 5 MHz the transistors give -20.4 to -27.1 dBc against -40 dBc, because the composite runs near weak inversion and its transfer is exponential.

Over mismatch the supply-ripple rows do not hold at tt: 19 of 30 samples give more than -60 dB at 1 MHz (worst -46.5 dB) and 1 of 30 more than -40 dB at 20 MHz (-38.9 dB), because the two cells' offset moves with the supply. One of 200 samples at sf_cold gives a phase error of 6.8 degrees (the next 2.7), with the beta multiplier that sets NB, PB, PO and PC 32 % above its nominal current. The gain's sigma not carried by the cell current is about 0.19 dB against a 0.13 dB budget. These runs were made before power-down.

The imbalance stretch row reads 0.204 dB at sf_cold against 0.2.

With REF open, the rows read after power-up and the 1 MHz supply ripple miss (Modes section), and a wake from a fallen REF is not yet judged by a row.

All stand in signoff/pending with their figures.
