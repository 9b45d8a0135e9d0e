# Offset sigma

Attempt 1. The first whole circuit gave 11.5 mV of output offset sigma over 30 samples at tt (limit 4 mV). Degenerating the NMOS mirrors (see mirror-noise-weak-inversion) brought it to 8.1 mV.

A sensitivity run (1 mV in series with each gate of one instance, output offset read from the operating point, times Pelgrom figures of 4.5 and 6.8 mV um taken from the plan) gives these contributions per device, each present twice:

| device | contribution (mV at the output) |
|---|---|
| input follower XMF 100/0.5 | 1.39 |
| composite PMOS XMP 400/0.35 | 1.28 |
| PMOS mirror devices 40/0.35 (four per cell pair) | 1.02 to 1.12 |
| composite NMOS XMN 400/0.5 | 0.86 |
| follower sink XMS 100/1 | 0.79 |
| bottom device XMB 125/0.5 | 0.75 |
| FVF source XMI 50/1 | 0.74 |
| buffer devices | 0.47 to 0.67 |

Their sum is 4.5 mV, below the 8.1 mV of the kit's mismatch run, which has more terms than the threshold alone. Reaching 4 mV needs about four times the area in the followers, composites and PMOS mirrors, and more degeneration in the PMOS mirrors. Not fixed yet, so the row is pending.

Attempt 2. The input follower (280/0.7), the composite (800/1 and 800/0.35), the follower sink (200/2) and the FVF source (100/2) were given about twice to four times their area at the same width over length, the PMOS mirrors were widened to 80/0.35, and their degeneration was doubled to about 0.3 V. The quarter replica in sb_bias follows the cell. The mismatch run then gave 6.1 mV at tt with the gain at 6.8 dB (2.8 mV referred to the input). The remaining terms are spread evenly: the PMOS mirrors, the NMOS copies, XMB, XMP, XMF and the buffers each give 0.5 to 0.9 mV, so a third attempt needs more area in all of them at once, at a cost in bandwidth that has not been simulated.

The kit's own mismatch constants are larger than the plan's figures: 5.46 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, each for one device. With them the sensitivity run of attempt 2 sums to 4.45 mV, against 6.03 mV in the mismatch run. The PMOS devices then weigh most: the composite PMOS gives 1.45 mV from each cell, the PMOS mirrors 1.0 mV each, and the buffers' PMOS follower and source 0.75 mV each. A third attempt must cut the variance by about 2.8 at once, which the phase error now allows (under 0.5 degrees) but the copy and composite margins, already near 100 mV at the corners, do not.

Attempt 3. The budget is a 3.2 mV output sigma, so 10.2 mV2 of variance, against a 4 mV limit. The shares were measured, not estimated from thresholds. An operating-point deck of the whole circuit at tt with the kit's mismatch models (benches/harness.spice, IN = REF) was run over 200 fixed seeds, once as it stands and once for each device group with every other group's mismatch switched off. The other groups' instances got mult=1e6, which the kit's device subcircuits use only in their mismatch terms, so the operating point does not move. The same deck reproduces the offset bench's 30-sample figure of the first cut (6.03 mV). The deck was run outside CI and is not committed.

The first column is the design with the new buffer and level plan before the area moves, the second the design as committed:

| group | before (mV rms) | after (mV rms) |
|---|---|---|
| bottom degeneration XRB | 2.83 | 0.53 |
| copy degeneration | 1.84 | 0.85 |
| composite PMOS XMP | 1.79 | 1.54 |
| buffers | 1.66 | 0.76 |
| PMOS mirror degeneration | 1.64 | 0.68 |
| bottom device XMB | 1.42 | 1.02 |
| PMOS mirror devices | 1.34 | 1.17 |
| flipped follower XMH and its source XMI | 1.18 | 1.10 |
| NMOS copy devices | 1.04 | 0.72 |
| input follower XMF | 0.80 | 0.83 |
| composite NMOS XMN | 0.53 | 0.54 |
| follower sink XMS | 0.37 | 0.40 |
| loads, CMFB, bias, cascodes | under 0.2 each | under 0.2 each |
| all groups together | 5.18 | 2.98 |

The kit models the res_high_po head with a mismatch of 6.3 % over the square root of the width, against 2.06 % over the square root of the area for the body. The 2.85 um wide degeneration resistors of a few hundred Ohms were mostly head, so a longer resistor alone did not help. Every degeneration resistor is now 5.73 um wide at the same value, and the bottom resistor is two of them in parallel. The composite PMOS went from 800 to 1200 um, the PMOS mirrors from 80 to 240 um, the bottom device and the NMOS copies from 125 and 100 um to 250 and 200 um, the buffer's midpoint sink from 80/1 to 160/2, and the buffer's output source got 0.2 V of degeneration from its own reference line (see buffer-source-mismatch). The composite PMOS was not widened further, because at 1600 um the flipped-follower loop lost its margin and the gain rose by 0.9 dB. The buffer's output source was not enlarged, because that slowed the start-up (see startup-pb-load).

| run | netlist | samples | sigma (mV) |
|---|---|---|---|
| `signoff run signoff/speedbalun.toml` at commit eefe20e | schematic | 30, the row's seeds | 2.68 |
| `signoff run signoff/speedbalun.toml` at commit fe4981a | core extracted | 30, the row's seeds | 3.16 |
| `make test` at commit 0c774d0, the core redrawn in two stacks | core extracted | 30, the row's seeds | 2.73 |
| `signoff sim signoff/speedbalun.toml offset --samples 200` at commit fe4981a | core extracted | 200 | 3.36 |
| `signoff sim signoff/speedbalun.toml offset --samples 200 --seed 7` at commit fe4981a | core extracted | 200, another draw | 2.98 |

The last two were run outside CI. The row is met at 4 mV, and the 200-sample figures lie at the 3.2 mV target. The extracted core draws each finger's mismatch apart, so its samples differ from the schematic's while their spread is the same in expectation. The composite PMOS, the PMOS mirrors, the bottom device and the flipped follower now carry about two thirds of the variance, and the next cut would have to come from them at a cost in bandwidth, phase error and start-up.

## The rise to 3.51 mV and the new bias

After the supply fixes the row read 3.51 mV over its 30 samples with the core extracted, against 2.73 mV before. The schematic gave 2.73 mV over the same 30 seeds and 2.82 mV over 200 samples (`signoff sim ... offset --schematic --samples 200` on the design of commit 87d5156, outside CI), and 200 extracted samples of seed 7 had given 3.03 mV, so most of the rise was the draw: a change to any netlist ahead of the core moves every later device's mismatch draw, and a 30-sample sigma has a spread of about 13 %. A per-group run on the schematic of the same design at tt (30 samples, mult = 1e6 on each group in a scratch copy) gives each group's share of the variance of 7.43 mV2:

| group | sigma with its mismatch removed (mV) | share (mV2) |
|---|---|---|
| composite PMOS XMP | 2.51 | 1.11 |
| composite XMN and XMP together | 2.42 | 1.58 |
| input follower XMF | 2.57 | 0.85 |
| input followers with their shields and sinks | 2.52 | 1.08 |
| PMOS mirrors | 2.55 | 0.90 |
| NMOS copy resistors | 2.58 | 0.75 |
| PMOS mirror resistors | 2.71 | 0.08 |
| NMOS copies | 2.60 | 0.67 |
| buffer midpoint sink | 2.63 | 0.53 |
| buffer follower and diode | 2.65 | 0.42 |
| follower sink XMS | 2.65 | 0.42 |
| bottom device, flipped follower and XMI | 2.65 | 0.38 |
| buffer output source | 2.73 | 0 |
| loads and common-mode loop, sb_bias | 2.72 to 2.75 | 0 |

A buffer midpoint sink of 240/4 in place of 120/2 took the extracted 30-sample figure from 3.23 to 3.20 mV with the new bias, and its capacitance at MID raised the phase error at ss_cold from 2.62 to 3.07 degrees; it was not kept. With VB from the constant-transconductance loop (doc/notes/bias-centring.md) the row reads 2.45 mV over its 30 samples with the core extracted. The 200-sample run of seed 7 from `make mismatch` is in the table below.

| run | netlist | samples | sigma (mV) |
|---|---|---|---|
| `signoff run signoff/speedbalun.toml` on the working tree before commit 1da1fa5 (R1 23 um, amplifier tail 10 uA), VB from the constant-transconductance loop | core extracted | 30, the row's seeds | 2.45 |
| `make mismatch` (offset, seed 7) at commit f2fbbba | core extracted | 200, another draw | 3.03 |
| `signoff run signoff/speedbalun.toml` at commit a0e51eb, the multiplier's composites doubled | core extracted | 30, the row's seeds | 2.46 |
| `make mismatch` (offset, seed 7) at commit a0e51eb | core extracted | 200, another draw | 3.04 |

The row now reads 2.46 mV against the 3.0 mV budget, while 200 samples of another draw give 3.04 mV, as they did before the bias changed. The rise in the row's figure was the draw, and the design's sigma is about 3.0 mV; a real cut needs the composite PMOS, the input followers and the PMOS mirrors, all inside the drawn core, at a cost in bandwidth and phase error.
