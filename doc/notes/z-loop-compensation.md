# Z loop compensation

The flipped follower XZF in sb_bias holds Z, the VB loop's input reference, at REF. Its loop runs from XZF through the drain shield XZD and the fold (XZP2, XZK) to ZF, and back through the shunt XZH into Z. The zloop bench (benches/zloop.sp) opens it at XZH's drain, which is the port ZSHUNT of sb_bias, and measures it by Middlebrook's double injection on the whole circuit, REF driven, with the drawn core extracted.

## Fault

With XCZ, a 20 x 20 um MIM capacitor, straight on ZF as the only compensation, the loop crossed at 130 to 176 MHz among the poles at Z and in the fold. `signoff sim signoff/speedbalun.toml zloop` at the five corners gave:

| corner | phase margin (deg) | gain margin (dB) | crossover (MHz) |
|---|---|---|---|
| tt | 16.3 | 4.3 | 152 |
| ss_cold | 23.7 | 6.4 | 130 |
| ff_cold | 19.5 | 5.5 | 146 |
| fs_hot | 9.9 | 3.2 | 176 |
| sf_cold | 21.5 | 5.7 | 131 |

The loop had never been opened, so no row saw it. The converter still worked, since no case oscillated.

## Attempts

Each line is one `signoff sim signoff/speedbalun.toml zloop` run at the five corners, with the range of the phase margin over them.

| attempt | XZH | at ZF | phase margin (deg) | gain margin (dB) | result |
|---|---|---|---|---|---|
| 1 | 40/4 | 20 x 20 | 50.2 to 55.8 | | misses at four corners |
| 1 | 40/8 | 20 x 20 | 60 to 80 | | XZH in triode at fs_hot, ZF at 1.43 V with 0.87 V of saturation voltage against 0.40 V of drain; rejected |
| 2 | 80/2 | 40 x 40 | 53.3 to 58.3 | | misses at tt and fs_hot |
| 2 | 40/0.5 | 60 x 60 | 59.1 to 65.2 | | met |
| 2 | 40/1 | 60 x 60 | 65.1 to 68.7 | 22.7 to 25.7 | met; crossover 22 to 31 MHz, and the wake at ss_cold 0.18 us longer from slewing 7.2 pF at ZF |
| 2 | 40/1 | 45 x 45 | 55.6 to 61.0 | | met, little room |
| 3 | 40/1 | 20 x 20 behind 2.85/18 | 36.2 to 45.9 | 4.8 to 6.5 | misses |
| 3 | 40/1 | 25 x 25 behind 2.85/12 | 57.7 to 67.4 | 7.2 to 9.2 | met, little gain margin |
| 3 | 40/1 | 30 x 30 behind 2.85/9 | 69.3 to 81.3 | 9.2 to 11.4 | met |
| 3 | 40/1 | 30 x 30 behind 2.85/4.5 | 60.8 to 73.2 | 13.5 to 15.3 | met |
| 3 | 40/1 | 35 x 35 behind 2.85/6 | 74.7 to 87.2 | 11.9 to 14.2 | met |
| 3 | 40/1 | 40 x 40 behind 2.85/4.5 | 77.9 to 90.4 | 13.9 to 16.3 | met; built |
| 3 | 40/0.5 | 40 x 40 behind 2.85/4.5 | 77.7 to 91.4 | 12.4 to 14.2 | met |
| 3 | 40/1 | 45 x 45 behind 2.85/4.5 | 84.5 to 97.0 | 14.0 to 16.5 | met |

A capacitor alone meets the row only when it is large enough to bring the crossover below the fold's pole, and then ZF slews it during the wake. A res_high_po in series with the capacitor puts a zero near the crossover instead. A longer resistor raises the crossover, since it hides the capacitor there, and costs gain margin, so the resistor stays short and the capacitor carries the phase.

## Fix

XCZ is 40 x 40 um behind XRZ, a res_high_po of 2.85/4.5, and XZH is 40/1, which gives about 2 dB more gain margin than 40/0.5. XZH keeps 0.17 V of drain room over its saturation voltage at fs_hot (Z at 0.40 V, 0.24 V of saturation voltage, by an operating point on the schematic).

| corner | phase margin (deg) | gain margin (dB) | crossover (MHz) |
|---|---|---|---|
| tt | 83.5 | 15.7 | 57.3 |
| ss_cold | 89.3 | 15.4 | 49.6 |
| ff_cold | 90.4 | 13.9 | 60.8 |
| fs_hot | 77.9 | 16.3 | 63.1 |
| sf_cold | 88.4 | 15.1 | 51.1 |

The same design was run, outside CI:

- with 50 fF of wire on each of Z, ZD, ZE, ZF and ZSHUNT, added to a scratch copy of sb_bias: 71.8 to 84.2 degrees, the least at fs_hot;
- over 20 fixed-seed mismatch samples at fs_hot (`--corner fs_hot --samples 20`): 76.2 to 79.5 degrees and 15.8 to 16.8 dB;
- at the forty crossings of process, -20 and 85 C, 1.62 and 1.98 V and low and high passives, with the drawn core extracted, as temporary corners of a scratch copy of the limits file (`signoff sim ... zloop -j 5`): 76.6 to 91.2 degrees and 13.9 to 17.3 dB, the least at 85 C with low passives.

The other rows that the bias sets were run at the five corners on the same design, and none moved by more than a few percent:

| figure | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|
| start-up (us) | 0 | 0 | 0 | 0 | 0.77 |
| wake (us) | 1.06 | 1.41 | 1.22 | 0.76 | 1.42 |
| VB loop phase margin (deg) | 63.5 | 66.3 | 62.9 | 64.6 | 70.1 |
| gain change over the supply (dB) | 0.11 | 0.13 | 0.14 | 0.73 | 0.23 |
| cell current change over the supply (%) | 3.37 | 3.47 | 3.67 | 11.65 | 2.46 |
| phase error at 20 MHz (deg) | 0.98 | 1.09 | 0.98 | 0.82 | 1.09 |

The gain and cell current over the supply at fs_hot were 0.72 dB and 11.6 % before, and stay in signoff/pending for their own cause (doc/notes/bias-centring.md).

## Supply ripple with REF undriven

The compensation above cost the REF-open configuration its 20 MHz ripple row. `signoff sim signoff/autoref.toml ripple` gave -39.6 to -37.2 dB at the fifteen points (at most -40), where the design before it gave -44.8 to -42.9 dB. The loop now crosses near 55 MHz instead of 150 MHz, so it holds Z less firmly at 20 MHz: a probe at sf_cold with IN at 0.92 V read Z at -15.6 dB and REF at -42.8 dB per volt of ripple, against -26.8 and -48.5 dB before. An undriven REF has only sb_ref's 16 pF to hold it, and XZF's gate capacitance to Z couples Z's ripple into it. With REF driven the rows did not move.

| trial at ZF, or at XZF's gate | phase margin, fs_hot (deg) | 20 MHz ripple, REF open, sf_cold and fs_hot at 0.92 V (dB) |
|---|---|---|
| 40 x 40 behind 2.85/4.5 (the fix above) | 77.9 | -37.2, -39.1 |
| 28 x 28 behind 2.85/6 | 60.1 | -39.9, -41.9 |
| 25 x 25 behind 2.85/4.5 | 49.3 | -40.6, -42.6 |
| 20 x 20 behind 2.85/4.5 | 35.4 | -41.9, -43.5 |
| 40 x 40 with an ideal 5 pF on Z | 51.9 | -36.5, -38.6 |
| the follower and its fold at twice the width and current, 28 x 28 | 58.5 | -40.1, -41.9 |
| 40 x 40, XZF's gate behind 50 kOhm with 2 pF to VSS | 76.6 | -45.3, -44.3 |

A faster loop buys the ripple back only with the margin that the row asks for. A low-pass at XZF's gate instead keeps Z's ripple off the REF pin, and the loop and the DC operating point are unchanged, since the resistor carries only gate leakage. XRZG, a res_high_po of 0.35/50, and XCZG, a 32 x 32 um MIM capacitor, form it, with a corner near 1.3 MHz.

On that design `signoff sim signoff/autoref.toml ripple` gives -46.3 to -44.3 dB at 20 MHz and -53.0 to -48.0 dB at 1 MHz at the fifteen points; the 1 MHz row stays unmet for its own cause (note Auto-reference, section Supply ripple). `signoff sim signoff/speedbalun.toml zloop ripple ac` at the five corners gives the Z loop 76.6 to 89.0 degrees and 15.2 to 18.0 dB, the ripple with REF driven -85.1 dB or less at 1 MHz and -55.7 dB or less at 20 MHz, and the phase error 0.82 to 1.09 degrees. `signoff sim signoff/speedbalun.toml noise startup power_down` on the same design gives an input noise of 10.1 to 11.5 nV/rtHz, a start-up of 0 us at four corners and 0.71 us at sf_cold, and a wake of 1.06, 1.56, 1.22, 0.73 and 1.42 us at tt, ss_cold, ff_cold, fs_hot and sf_cold. The wake at ss_cold is 0.15 us longer than without the low-pass, as XZF's gate now lags REF while Z leaves VSS. The wiring, mismatch and crossing runs of the section above were made before the low-pass and were not repeated.
