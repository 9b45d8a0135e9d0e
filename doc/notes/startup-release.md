# Start-up release over mismatch

The VB start-up in sb_bias injects current into VB through XKI while a sense composite (XKN, XKP) at VB and Z carries less than a set share of its settled current. A comparator sets that share: XKD, a copy of the sense current through the diode XKM, sinks from K1 against XKU, a PB copy. Once XKD wins, K1 falls, K2 rises to VDD through its weak pull-up (XKU3, XKU4), and XKI is off.

## Fault

XKD at 2/1 sinks two thirds of the sense current through XKM at 3/1, against XKU at 1/1, so the start-up lets go at about 80 % of the settled sense current at ss_cold and about 71 % at sf_cold (operating points of the comparator with K1 held at 0.7 V), not at half. These were minimum-area devices, and their mismatch is larger than the share that is left. In such a sample the comparator rests in its linear range, XKI stays partly on, and the start-up forms a second loop on VB, which takes VB from the VB amplifier and in some samples oscillates in the IF band. The startup row runs the nominal corners and the start-up over mismatch read only the bias current's settling, so no row saw it.

The startup_release bench (benches/startup_release.sp) runs 6 us from the operating point with a 10 mV supply step at 0.1 us, and reads K2 and the main cell's current over the last microsecond. The solver's operating point has the beta multiplier nearly off and the start-up half on in some samples; the circuit leaves that state within about 3 us, so the bench reads only the last microsecond. Its two rows in signoff/speedbalun.toml ask K2 within 10 % of VDD and a swing under 1 % in every one of 60 fixed-seed samples at ss_cold and at sf_cold. On the design before the Z follower's gate low-pass, `signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold` gave K2 50.3 % below VDD with a 1.01 % swing in sample 28 at ss_cold and 12.4 % below VDD in sample 8; the other 58 samples at ss_cold met both rows, and that run had not reached sf_cold when this note was written. The bench's first cut, which read the operating point itself and ran 3 us, gave K2 within 9.1 % of VDD at sf_cold. With the seed moved to 2 (`--seed 2`, first cut, outside the rows), 5 of 60 samples at ss_cold missed, up to 80.4 % below VDD, two of them with a swing of up to 9.1 %, and 1 of 60 at sf_cold.

## Attempts

| attempt | XKU | XKM | XKD | result |
|---|---|---|---|---|
| 1 | 1/1 | 3/1 | 4/1 | release near 41 %; K2 within 7.3 % of VDD in 117 of 120 samples of the bench's first cut, the other 3 read from the solver's half-off operating point, and the wake took 1.93 us at ss_cold and 2.40 us at sf_cold, against 2 |
| 2 | 4/4 | 6/2 | 4/2 | same ratios, sixteen times the area at XKU and four times at XKM and XKD; both rows met in 120 samples, but with REF open the solver returned the main cell at 44 uA at ff_cold (`.ci/run` on a clean clone of commit 8aebfba) |
| 3, first cut | 4/1, one finger | 6/2 | 16/2, two fingers | release at 59 % at ff_cold; the same 44 uA state with REF open |
| 3 | 4/1, four fingers | 6/2, six fingers | 16/2, sixteen fingers | release at 63 to 85 %; both rows met in 120 samples and at forty crossings, but with REF open the model's circuit deck at tt returned the main cell at 67.7 uA |

Attempt 1 lowers the threshold. The injector then lets go before VB is near its settled level, the VB amplifier slews the rest, and the wake is slower.

Attempt 2 keeps the ratios and shrinks the comparator's mismatch. Its PB copy, 4 um long against the multiplier's 1 um devices, carries less than four 1/1 copies would, and the release fell to about half of the settled sense current.

Attempt 3 keeps the first design's threshold and takes the area from whole fingers of one unit: XKU is four 1/1 PB fingers, and XKM and XKD are six and sixteen 1/2 fingers, so XKD sinks 8/3 of the sense current against four PB units, where the first design had 2/3 against one. The areas are four times the first design's at XKU and XKM and sixteen times at XKD. The share of the settled sense current at which the release falls, taken as the PB fingers' current over XKD's nominal ratio times the sense current at the operating points of the five corners (REF driven, `signoff sim signoff/speedbalun.toml ac`), is:

| | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|
| first design (%) | 71.2 | 81.7 | 79.3 | 69.0 | 76.9 |
| attempt 3 (%) | 70.2 | 84.8 | 75.4 | 62.9 | 82.2 |

## The state returned with REF open

Attempts 2 and 3 were first taken out because, with REF undriven, the solver returned a state with the main cell starved: 44 uA at ff_cold for attempt 2 and for the first cut of attempt 3, and 67.7 uA at tt with IN at 0.88 V for attempt 3, in the autoref configuration's model bench. Earlier text of this note read it as a second operating point of the VB and Z loops. It is not an operating point. A probe of the model's circuit deck at tt with IN at 0.88 V, on attempt 3, gave REF at 0.663 V against IN at 0.880 V, with 0.2 mV across IN's 1 kOhm source, so about 0.2 uA flowed into sb_ref, where at DC only gate leakage can flow. Z sat at 0.175 V, one follower's gate-source voltage below that REF, and the VB loop followed it. The solver's gmin and source stepping had failed there, and its fallback, a transient from the sources' ramp, stopped before sb_ref's 16 us low-pass had charged REF to IN. The 44 uA states were not probed again; the first cut's came from the same fallback after failed stepping, with Z at 0.15 V, and attempt 2's came from the same REF-open configuration.

The comparator's sizes only change whether the stepping converges. With the same deck and `.nodeset v(ref)={vref}`, true gmin stepping converged, with REF at 0.880 V, Z at 0.391 V, VB at 1.257 V and no current through IN's source. The bench harness (benches/harness.spice) and the model's circuit deck (benches/model/circuit.sp) now start every operating point with REF at IN's level. A nodeset only sets the solver's first guess, and where stepping converged before, the solution is the same. The start-up itself is judged by the startup row and the startup_release rows, which start from the supply's ramp or from the operating point with REF driven.

## Mend

Attempt 3 is built, with the nodeset in the benches (commit f0b0dad). Runs on the schematic of the other blocks and the drawn core extracted, outside CI:

- `signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold -j 4`: K2 at most 0.0038 % below VDD (sample 28 at sf_cold) and the main cell's swing at most 0.00013 % in all 120 samples, against 10 and 1 %.
- The release share over the same 120 samples: the comparator held at its threshold by K1 at 0.7 V, with K2 held at VDD so that XKI stays off, from 0.2 us of a transient from the operating point, read at 2 us as XKU's current over XKD's (a scratch deck on each sample's netlist; the first design's sizes put into the same netlists for comparison):

| comparator | corner | share (%) | mean (%) | sigma (%) | largest in sample |
|---|---|---|---|---|---|
| first design | ss_cold | 60.2 to 97.9 | 78.0 | 9.7 | 36 |
| first design | sf_cold | 53.5 to 86.5 | 69.3 | 8.8 | 23 |
| whole unit fingers | ss_cold | 66.0 to 89.2 | 75.6 | 5.2 | 28 |
| whole unit fingers | sf_cold | 63.5 to 87.4 | 73.2 | 5.2 | 28 |

- `signoff sim signoff/autoref.toml ac model -j 3`: all fifteen REF-open operating points alive, the main cell at 180.7 to 338.3 uA, and the model bench gave its figures at every point, noise error at most 0.995 %.
- `signoff sim signoff/speedbalun.toml cmloop startup power_down -j 2`: start-up 0 us at four corners and 0.52 us at sf_cold, wake from power-down 0.75 to 1.54 us, VB loop margin 62.8 to 70.1 degrees, and the common-mode and follower loops 93.8 to 96.0 and 63.2 to 73.3 degrees.
- `signoff sim signoff/speedbalun.toml startup --corner sf_cold --samples 30 -j 2`: 0.28 to 0.78 us, against 2.
- Before it was taken out, attempt 3 was run at the forty crossings of process, -20 and 85 C, 1.62 and 1.98 V and low and high passives, without mismatch, as temporary corners of a scratch copy of the limits file: K2 within 0.00077 % of VDD and a swing of at most 0.00033 %. That run was not repeated on the built comparator, which has the same sizes.

`.ci/run` on a clean clone of commit 9fa6c45 (the whole CI, 2026-12-26) met both startup_release rows with the same figures, and the startup row, the wake and the VB loop's margin as above. With REF driven, the operating points of four ac samples (ff_cold 12, 16 and 21, tt 10) and of bias_supply at tt converged only by ngspice's transient fallback, which signoff notes. Their main cell currents lie within 0.13 uA of the same samples in `signoff run signoff/speedbalun.toml` on commit 0523d51, where only bias_supply at fs_hot fell back, and bias_supply's figures are unchanged.

The startup deck of that run at ss_cold and sf_cold, in a scratch copy that also saves K2, VB and Z, shows the release near the end of the supply's 10 us ramp. K2 falls to VSS in short pulses, three times at ss_cold (8.22, 9.35 and 9.59 us) and four at sf_cold (8.38 to 10.28 us), and VB rises in a step at each; between 9 and 10.5 us the main cell swings between 144 and 190 uA at ss_cold and between 113 and 187 uA at sf_cold, against 183.6 and 182.3 uA settled. The first design's sizes in the same decks gave four and five pulses, 149 to 184 and 113 to 164 uA. After the last pulse K2 stays at VDD, and the startup row reads 0 and 0.52 us from the end of the ramp (0 and 0.71 us with the first design's sizes). Both designs show the pulses; their cause within the ramp was not studied further.

The first design's release spreads over about four tenths of the settled sense current between samples at one corner, and its upper tail reaches the settled current: samples 36 and 23 at ss_cold, whose K2 sat 9.88 and 8.04 % below VDD on the design of commit b94d134, release at 97.9 and 97.4 %. The comparator of whole unit fingers halves the sigma, and its mean lies 4.7 sigmas below the settled current at ss_cold and 5.2 at sf_cold, where the first design's lay 2.3 and 3.5. The sigma fell by less than the area alone would give, so part of the spread lies outside the comparator, in the sense composite and the PB line, which this change does not reach.
