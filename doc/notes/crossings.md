# Crossings

The headroom, ac and noise benches were run once outside CI at forty crossings: every process (tt, ss, ff, sf, fs) at -20 and 85 C, at 1.62 and 1.98 V, with the passives low and high. Each crossing was a temporary extra corner in an uncommitted copy of the limits files, run with `signoff sim` on the design of commit fe4981a. The ac and noise benches ran the whole circuit with the drawn core extracted, and the headroom bench the schematic (signoff/margins.toml), whose DC operating point the capacitance-only extraction does not move. The mismatch run and the transient rows were not repeated there.

| crossing | gain (dB) | bandwidth (MHz) | phase error (deg) | noise (nV/rtHz) | composite (mV) | copy (mV) | sink (mV) | buffer (mV) | VB (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt -20 C 1.62 V low | 5.78 | 122 | 0.877 | 8.43 | 509 | 133 | 208 | 139 | 274 |
| tt -20 C 1.62 V high | 5.91 | 82.8 | 1.47 | 9.43 | 504 | 133 | 231 | 164 | 288 |
| tt -20 C 1.98 V low | **7.68** | 129 | 0.665 | 7.29 | 504 | 148 | 200 | 109 | 579 |
| tt -20 C 1.98 V high | **7.93** | 86.7 | 1.07 | 8.09 | 498 | 148 | 224 | 131 | 593 |
| tt 85 C 1.62 V low | 6.14 | 106 | 0.938 | 10.7 | 309 | 170 | 217 | 157 | 434 |
| tt 85 C 1.62 V high | 6.34 | 73.3 | 1.52 | 11.8 | 301 | 173 | 248 | 190 | 451 |
| tt 85 C 1.98 V low | 7.37 | 110 | 0.741 | 9.74 | 306 | 151 | 210 | 133 | 740 |
| tt 85 C 1.98 V high | **7.65** | 75 | 1.17 | 10.8 | 297 | 174 | 241 | 164 | 757 |
| ss -20 C 1.62 V low | 5.14 | 123 | 0.927 | 8.84 | 598 | 129 | 185 | 121 | 190 |
| ss -20 C 1.62 V high | 5.26 | 84 | 1.6 | 9.91 | 593 | 128 | 208 | 147 | 204 |
| ss -20 C 1.98 V low | 7.25 | 131 | 0.67 | 7.49 | 595 | 141 | 177 | **89.4** | 491 |
| ss -20 C 1.98 V high | 7.47 | 89 | 1.12 | 8.34 | 588 | 141 | 200 | 113 | 506 |
| ss 85 C 1.62 V low | 5.91 | 108 | 0.983 | 10.8 | 399 | 158 | 193 | 135 | 350 |
| ss 85 C 1.62 V high | 6.08 | 75.6 | 1.61 | 12 | 391 | 161 | 224 | 169 | 367 |
| ss 85 C 1.98 V low | 7.28 | 113 | 0.76 | 9.75 | 398 | 166 | 185 | 110 | 653 |
| ss 85 C 1.98 V high | **7.55** | 78.2 | 1.21 | 10.8 | 388 | 182 | 216 | 142 | 670 |
| ff -20 C 1.62 V low | 6.26 | 121 | 0.826 | 8.15 | 420 | 140 | 231 | 158 | 359 |
| ff -20 C 1.62 V high | 6.42 | 80.6 | 1.36 | 9.1 | 415 | 140 | 254 | 182 | 373 |
| ff -20 C 1.98 V low | **8.03** | 126 | 0.649 | 7.15 | 413 | 156 | 224 | 129 | 666 |
| ff -20 C 1.98 V high | **8.3** | 83.3 | 1.03 | 7.93 | 407 | 156 | 247 | 150 | 680 |
| ff 85 C 1.62 V low | 6.22 | 102 | 0.882 | 10.7 | 217 | 186 | 241 | 179 | 518 |
| ff 85 C 1.62 V high | 6.43 | 69.6 | 1.43 | 11.8 | 209 | 189 | 271 | 211 | 535 |
| ff 85 C 1.98 V low | 7.3 | 105 | 0.706 | 9.87 | 212 | 136 | 234 | 157 | 827 |
| ff 85 C 1.98 V high | **7.57** | 70.6 | 1.12 | 10.9 | 203 | 157 | 265 | 188 | 844 |
| sf -20 C 1.62 V low | 4.94 | 126 | 0.984 | 9.05 | 677 | 138 | 247 | 184 | 157 |
| sf -20 C 1.62 V high | 5.09 | 85.8 | 1.63 | 10.1 | 672 | 137 | 269 | 210 | 171 |
| sf -20 C 1.98 V low | 7.2 | 134 | 0.698 | 7.59 | 674 | 149 | 238 | 151 | 457 |
| sf -20 C 1.98 V high | 7.43 | 91 | 1.11 | 8.44 | 667 | 150 | 261 | 174 | 471 |
| sf 85 C 1.62 V low | 5.71 | 111 | 0.987 | 11 | 477 | 172 | 257 | 200 | 321 |
| sf 85 C 1.62 V high | 5.88 | 77.5 | 1.58 | 12.3 | 468 | 175 | 287 | 233 | 338 |
| sf 85 C 1.98 V low | 7.07 | 116 | 0.745 | 9.96 | 475 | 171 | 248 | 174 | 624 |
| sf 85 C 1.98 V high | 7.32 | 80.1 | 1.17 | 11 | 465 | 193 | 279 | 206 | 641 |
| fs -20 C 1.62 V low | 6.3 | 117 | 0.779 | 8.07 | 336 | 133 | 170 | **95.6** | 394 |
| fs -20 C 1.62 V high | 6.46 | 78.2 | 1.35 | 9.03 | 332 | 133 | 192 | 120 | 409 |
| fs -20 C 1.98 V low | **8.01** | 122 | 0.628 | 7.11 | 330 | 148 | 163 | **67.8** | 703 |
| fs -20 C 1.98 V high | **8.27** | 80.6 | 1.03 | 7.89 | 325 | 148 | 186 | **89.5** | 717 |
| fs 85 C 1.62 V low | 6.45 | 96.8 | 0.879 | 10.5 | 135 | 170 | 178 | 113 | 548 |
| fs 85 C 1.62 V high | 6.67 | 65.5 | 1.47 | 11.6 | 127 | 174 | 208 | 145 | 564 |
| fs 85 C 1.98 V low | **7.56** | 98.5 | 0.737 | 9.69 | 128 | 128 | 170 | **91.9** | 856 |
| fs 85 C 1.98 V high | **7.85** | 65.9 | 1.18 | 10.7 | 120 | 150 | 202 | 123 | 872 |

Figures in bold miss their limit (gain 4.5 to 7.5 dB, bandwidth 50 MHz, phase error 3 degrees, noise 15 nV/rtHz, each margin 100 mV, VB 150 mV). Bandwidth, phase error, noise and the composite, copy, sink and VB margins hold at every crossing. Two things fail, mostly at 1.98 V, and both are listed in signoff/pending:

- The gain passes 7.5 dB at eleven crossings, up to 8.30 dB at ff -20 C high passives, because the cell current rises by about 18 % from 1.62 to 1.98 V (see gain-supply).
- The buffer's midpoint sink keeps only 68 to 96 mV at five crossings with low passives or at -20 C: ss and fs at -20 C and 1.98 V, fs at 85 C and 1.98 V, and fs at -20 C and 1.62 V. Low passives and a high supply both raise the bias current, so the lvt diode's gate-source voltage grows and MID falls toward the sink's saturation voltage, which the same current raises.

The first run of the crossings, on the first cut, had run the skew processes at 27 C and 1.8 V only and missed the fs 85 C 1.62 V failure that the locked fs_hot corner now holds. An earlier run on the schematic, before the core was drawn and before the buffer's output source was degenerated, gave the same two failures with gains 0.05 to 0.15 dB lower.
