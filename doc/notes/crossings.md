# Crossings

## With VB from the constant-transconductance loop

The ac, startup and cmloop benches and the headroom bench were run once outside CI at the forty crossings: every process (tt, ss, ff, sf, fs) at -20 and 85 C, at 1.62 and 1.98 V, with the passives low and high, on the design of commit a0e51eb. Each crossing was a temporary extra corner in an uncommitted copy of the limits file and of signoff/margins.toml, run with `signoff sim ... --samples 0`. The whole-circuit benches ran with the drawn core extracted, the headroom bench on the schematic. The flipped bench ran on commit 1da1fa5, whose multiplier composites were half the size; they set neither NC nor PB, which bias the flipped follower. The noise, ripple and bias_supply benches and the mismatch samples were not run at the crossings this time.

| crossing | gain (dB) | bandwidth (MHz) | phase error (deg) | start-up (us) | VB loop (deg) | follower loop (deg) | flipped loop (deg) | composite (mV) | copy (mV) | sink (mV) | buffer (mV) | VB (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -20 C 1.62 V low | 6.04 | 131 | 0.77 | 0.49 | 66.3 | 62.8 | 58.5 | 486 | 151 | 193 | 171 | 278 |
| tt -20 C 1.62 V high | 5.89 | 90 | 1.03 | 0.49 | 67.3 | 72.5 | 62.0 | 487 | 148 | 218 | 203 | 294 |
| tt -20 C 1.98 V low | 6.14 | 134 | 0.78 | 0.00 | 60.4 | 64.0 | 58.9 | 516 | 171 | 195 | 168 | 602 |
| tt -20 C 1.98 V high | 6.02 | 92 | 0.96 | 0.00 | 62.5 | 73.0 | 62.5 | 520 | 164 | 221 | 200 | 618 |
| tt 85 C 1.62 V low | 6.07 | 109 | 0.84 | 0.00 | 65.8 | 59.9 | 59.4 | 269 | 183 | 198 | 196 | 440 |
| tt 85 C 1.62 V high | 6.06 | 76 | 1.12 | 0.00 | 67.0 | 69.9 | 62.8 | 265 | 215 | 233 | 237 | 458 |
| tt 85 C 1.98 V low | 6.05 | 112 | 0.80 | 0.00 | 62.4 | 61.2 | 60.1 | 297 | 159 | 200 | 195 | 763 |
| tt 85 C 1.98 V high | 6.08 | 78 | 1.01 | 0.00 | 64.5 | 70.4 | 63.4 | 300 | 207 | 236 | 235 | 782 |
| ss -20 C 1.62 V low | 5.81 | 133 | 0.76 | 0.95 | 65.6 | 63.1 | 57.3 | 572 | 143 | 167 | 147 | 191 |
| ss -20 C 1.62 V high | 5.62 | 93 | 1.03 | 1.04 | 66.6 | 72.7 | 60.9 | 571 | 142 | 193 | 181 | 207 |
| ss -20 C 1.98 V low | 5.89 | 137 | 0.76 | 0.00 | 59.8 | 64.6 | 57.7 | 600 | 167 | 169 | 144 | 513 |
| ss -20 C 1.98 V high | 5.74 | 95 | 0.95 | 0.00 | 62.1 | 73.3 | 61.4 | 602 | 161 | 195 | 177 | 529 |
| ss 85 C 1.62 V low | 5.79 | 113 | 0.83 | 0.00 | 64.4 | 60.2 | 57.5 | 353 | 188 | 171 | 172 | 358 |
| ss 85 C 1.62 V high | 5.71 | 80 | 1.13 | 0.13 | 65.7 | 70.0 | 61.0 | 347 | 215 | 206 | 214 | 377 |
| ss 85 C 1.98 V low | 5.81 | 116 | 0.81 | 0.00 | 61.5 | 61.9 | 58.1 | 381 | 163 | 174 | 170 | 679 |
| ss 85 C 1.98 V high | 5.79 | 82 | 1.02 | 0.00 | 63.5 | 70.7 | 61.6 | 383 | 211 | 209 | 212 | 698 |
| ff -20 C 1.62 V low | 6.34 | 127 | 0.77 | 0.10 | 67.5 | 62.5 | 60.0 | 401 | 155 | 218 | 193 | 364 |
| ff -20 C 1.62 V high | 6.25 | 86 | 1.01 | 0.10 | 68.4 | 72.4 | 63.3 | 404 | 150 | 244 | 225 | 380 |
| ff -20 C 1.98 V low | 6.45 | 130 | 0.77 | 0.00 | 61.1 | 63.5 | 60.4 | 432 | 173 | 221 | 191 | 690 |
| ff -20 C 1.98 V high | 6.39 | 88 | 0.95 | 0.00 | 63.2 | 72.7 | 63.8 | 438 | 165 | 247 | 222 | 706 |
| ff 85 C 1.62 V low | 6.74 | 102 | 0.81 | 0.00 | 68.8 | 59.8 | 61.9 | 183 | 173 | 224 | 217 | 515 |
| ff 85 C 1.62 V high | 6.88 | 70 | 1.09 | 0.00 | 70.2 | 70.0 | 65.1 | 182 | 176 | 258 | 256 | 532 |
| ff 85 C 1.98 V low | 6.45 | 106 | 0.78 | 0.00 | 64.2 | 60.9 | 62.7 | 210 | 151 | 227 | 218 | 844 |
| ff 85 C 1.98 V high | 6.59 | 73 | 0.98 | 0.00 | 66.3 | 70.3 | 65.7 | 215 | 198 | 262 | 257 | 862 |
| sf -20 C 1.62 V low | 5.84 | 135 | 0.77 | 1.10 | 69.8 | 63.6 | 58.0 | 645 | 154 | 229 | 208 | 156 |
| sf -20 C 1.62 V high | 5.66 | 94 | 1.04 | 1.79 | 70.3 | 73.4 | 61.6 | 645 | 152 | 254 | 240 | 171 |
| sf -20 C 1.98 V low | 6.04 | 138 | 0.78 | 0.00 | 60.8 | 64.7 | 58.6 | 678 | 172 | 231 | 204 | 476 |
| sf -20 C 1.98 V high | 5.89 | 96 | 0.95 | 0.00 | 62.9 | 73.5 | 62.3 | 680 | 167 | 257 | 236 | 491 |
| sf 85 C 1.62 V low | 5.87 | 115 | 0.80 | 0.25 | 66.5 | 61.2 | 59.6 | 423 | 183 | 234 | 234 | 324 |
| sf 85 C 1.62 V high | 5.83 | 81 | 1.08 | 0.41 | 67.3 | 71.3 | 62.9 | 420 | 224 | 269 | 274 | 342 |
| sf 85 C 1.98 V low | 5.96 | 118 | 0.79 | 0.00 | 61.9 | 61.9 | 60.7 | 458 | 162 | 237 | 231 | 644 |
| sf 85 C 1.98 V high | 5.95 | 82 | 0.98 | 0.00 | 63.9 | 71.4 | 63.9 | 459 | 210 | 272 | 272 | 662 |
| fs -20 C 1.62 V low | 6.21 | 125 | 0.74 | 0.20 | 64.2 | 61.5 | 59.4 | 322 | 149 | 156 | 133 | 403 |
| fs -20 C 1.62 V high | 6.10 | 85 | 1.00 | 0.22 | 65.6 | 71.5 | 62.8 | 325 | 144 | 182 | 165 | 419 |
| fs -20 C 1.98 V low | 6.23 | 128 | 0.74 | 0.00 | 60.2 | 63.4 | 59.6 | 350 | 171 | 159 | 131 | 730 |
| fs -20 C 1.98 V high | 6.17 | 87 | 0.94 | 0.00 | 62.4 | 72.1 | 63.1 | 356 | 161 | 185 | 163 | 746 |
| fs 85 C 1.62 V low | 7.04 | 97 | 0.82 | 0.00 | 69.8 | 59.7 | 61.2 | 110 | 157 | 159 | 151 | 545 |
| fs 85 C 1.62 V high | 7.23 | 66 | 1.13 | 0.00 | 71.8 | 69.0 | 64.6 | 103 | 155 | 194 | 189 | 561 |
| fs 85 C 1.98 V low | 6.31 | 103 | 0.79 | 0.00 | 65.0 | 63.3 | 60.9 | 124 | 143 | 162 | 155 | 879 |
| fs 85 C 1.98 V high | 6.49 | 71 | 1.00 | 0.00 | 67.3 | 70.3 | 64.4 | 130 | 191 | 197 | 194 | 896 |

Every row holds at every crossing. The nominal gain spans 5.62 dB (ss, -20 C, 1.62 V, high passives, the ss_cold corner) to 7.23 dB (fs, 85 C, 1.62 V, high passives), against 5.00 to 6.86 dB before. The top end is the unit composite's short drain room at fs, 85 C, 1.62 V (doc/notes/bias-centring.md), which also gives the lowest bandwidth (65.6 MHz) and composite margin (103 mV). On commit 1da1fa5, with a 10 uA amplifier tail and the smaller multiplier, the VB loop gave 54.5 degrees at ss, -20 C, 1.98 V, low passives, under the locked 55, which is why the tail is 9 uA; the lowest is now 59.8 degrees there, and the slowest start-up 1.79 us at sf_cold.

## Before the bias change

The ac, noise, ripple and bias_supply benches and the block benches of the load and the buffer were run once outside CI at forty crossings: every process (tt, ss, ff, sf, fs) at -20 and 85 C, at 1.62 and 1.98 V, with the passives low and high. Each crossing was a temporary extra corner in an uncommitted copy of the limits file, run with `signoff sim` on the design of commit 4cedc0e. The whole-circuit benches ran with the drawn core extracted; the headroom bench ran on the schematic (a copy of signoff/margins.toml with the same corners), whose DC operating point the capacitance-only extraction does not move. The cell current spread is the bias_supply bench's spread of the main cell's current over a sweep of 1.62 to 1.98 V at the crossing's process and temperature, so the two supply ends give the same sweep. The mismatch run was not repeated at the crossings.

| crossing | gain (dB) | bandwidth (MHz) | phase error (deg) | noise (nV/rtHz) | ripple 1 MHz (dB) | ripple 20 MHz (dB) | cell current spread (%) | composite (mV) | copy (mV) | sink (mV) | buffer (mV) | VB (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -20 C 1.62 V low | 5.75 | 131 | 0.87 | 9.16 | -86.7 | -54.0 | 2.77 | 485 | 159 | 193 | 173 | 281 |
| tt -20 C 1.62 V high | 5.24 | 91 | 1.43 | 10.83 | -86.3 | -60.3 | 2.53 | 484 | 164 | 218 | 208 | 301 |
| tt -20 C 1.98 V low | 6.46 | 133 | 0.75 | 8.80 | -86.2 | -53.9 | 2.77 | 517 | 162 | 195 | 165 | 598 |
| tt -20 C 1.98 V high | 5.95 | 92 | 1.17 | 10.40 | -85.7 | -60.1 | 2.53 | 519 | 166 | 221 | 201 | 619 |
| tt 85 C 1.62 V low | 6.02 | 109 | 0.96 | 11.53 | -91.1 | -55.1 | 1.06 | 269 | 183 | 198 | 197 | 441 |
| tt 85 C 1.62 V high | 5.60 | 77 | 1.57 | 13.46 | -84.4 | -55.0 | 1.20 | 264 | 225 | 233 | 240 | 464 |
| tt 85 C 1.98 V low | 6.47 | 111 | 0.84 | 11.27 | -90.4 | -55.0 | 1.06 | 298 | 157 | 200 | 192 | 758 |
| tt 85 C 1.98 V high | 6.11 | 78 | 1.30 | 13.11 | -84.0 | -55.0 | 1.20 | 300 | 207 | 236 | 235 | 782 |
| ss -20 C 1.62 V low | 5.68 | 134 | 0.86 | 9.18 | -86.3 | -53.9 | 3.90 | 572 | 147 | 167 | 148 | 192 |
| ss -20 C 1.62 V high | 5.18 | 94 | 1.46 | 10.85 | -86.4 | -60.9 | 3.40 | 569 | 153 | 193 | 184 | 212 |
| ss -20 C 1.98 V low | 6.49 | 136 | 0.73 | 8.74 | -85.9 | -53.7 | 3.90 | 603 | 151 | 169 | 140 | 506 |
| ss -20 C 1.98 V high | 5.97 | 95 | 1.19 | 10.34 | -85.7 | -60.6 | 3.40 | 603 | 156 | 195 | 175 | 526 |
| ss 85 C 1.62 V low | 6.21 | 112 | 0.96 | 11.32 | -90.4 | -54.7 | 1.46 | 355 | 186 | 171 | 169 | 352 |
| ss 85 C 1.62 V high | 5.80 | 80 | 1.61 | 13.21 | -84.1 | -55.1 | 1.44 | 348 | 212 | 206 | 213 | 376 |
| ss 85 C 1.98 V low | 6.70 | 114 | 0.85 | 11.03 | -89.7 | -54.7 | 1.46 | 384 | 158 | 174 | 164 | 667 |
| ss 85 C 1.98 V high | 6.32 | 81 | 1.34 | 12.85 | -83.7 | -55.1 | 1.44 | 385 | 208 | 209 | 208 | 691 |
| ff -20 C 1.62 V low | 5.75 | 128 | 0.86 | 9.20 | -87.2 | -54.1 | 2.13 | 399 | 171 | 218 | 198 | 371 |
| ff -20 C 1.62 V high | 5.23 | 87 | 1.38 | 10.88 | -86.4 | -59.8 | 2.02 | 400 | 176 | 244 | 233 | 391 |
| ff -20 C 1.98 V low | 6.41 | 130 | 0.74 | 8.88 | -86.6 | -54.0 | 2.13 | 432 | 174 | 221 | 191 | 691 |
| ff -20 C 1.98 V high | 5.90 | 88 | 1.13 | 10.48 | -85.8 | -59.6 | 2.02 | 436 | 177 | 247 | 226 | 711 |
| ff 85 C 1.62 V low | 5.77 | 105 | 0.93 | 11.79 | -92.0 | -55.5 | 0.82 | 181 | 178 | 224 | 224 | 528 |
| ff 85 C 1.62 V high | 5.33 | 73 | 1.51 | 13.78 | -84.8 | -55.0 | 1.15 | 178 | 220 | 258 | 267 | 552 |
| ff 85 C 1.98 V low | 6.19 | 107 | 0.81 | 11.53 | -91.1 | -55.5 | 0.82 | 209 | 152 | 227 | 220 | 848 |
| ff 85 C 1.98 V high | 5.84 | 74 | 1.25 | 13.41 | -84.3 | -55.0 | 1.15 | 213 | 202 | 262 | 262 | 872 |
| sf -20 C 1.62 V low | 5.48 | 136 | 0.93 | 9.35 | -87.4 | -53.7 | 3.94 | 644 | 164 | 229 | 210 | 159 |
| sf -20 C 1.62 V high | 5.00 | 95 | 1.51 | 11.04 | -86.6 | -59.8 | 3.36 | 642 | 168 | 254 | 245 | 178 |
| sf -20 C 1.98 V low | 6.30 | 138 | 0.78 | 8.92 | -86.7 | -53.5 | 3.94 | 679 | 165 | 231 | 202 | 473 |
| sf -20 C 1.98 V high | 5.80 | 96 | 1.20 | 10.54 | -85.9 | -59.6 | 3.36 | 680 | 169 | 257 | 237 | 492 |
| sf 85 C 1.62 V low | 5.75 | 115 | 0.97 | 11.70 | -91.9 | -54.9 | 1.37 | 423 | 183 | 234 | 235 | 326 |
| sf 85 C 1.62 V high | 5.33 | 81 | 1.57 | 13.67 | -84.7 | -54.7 | 1.40 | 418 | 227 | 269 | 278 | 349 |
| sf 85 C 1.98 V low | 6.26 | 117 | 0.84 | 11.40 | -91.1 | -54.9 | 1.37 | 458 | 161 | 237 | 229 | 640 |
| sf 85 C 1.98 V high | 5.88 | 83 | 1.29 | 13.29 | -84.2 | -54.8 | 1.40 | 459 | 210 | 272 | 272 | 663 |
| fs -20 C 1.62 V low | 5.95 | 126 | 0.77 | 9.04 | -86.1 | -54.4 | 2.42 | 322 | 156 | 156 | 135 | 405 |
| fs -20 C 1.62 V high | 5.42 | 86 | 1.33 | 10.70 | -86.1 | -60.8 | 2.14 | 322 | 161 | 182 | 171 | 426 |
| fs -20 C 1.98 V low | 6.62 | 127 | 0.69 | 8.70 | -85.7 | -54.3 | 2.42 | 351 | 160 | 159 | 128 | 725 |
| fs -20 C 1.98 V high | 6.08 | 87 | 1.11 | 10.30 | -85.6 | -60.5 | 2.14 | 355 | 164 | 185 | 164 | 746 |
| fs 85 C 1.62 V low | 6.46 | 98 | 0.92 | 11.29 | -90.2 | -55.2 | 0.75 | 109 | 178 | 159 | 155 | 553 |
| fs 85 C 1.62 V high | 6.04 | 68 | 1.54 | 13.19 | -84.2 | -55.2 | 1.11 | 100 | 205 | 194 | 198 | 576 |
| fs 85 C 1.98 V low | 6.86 | 101 | 0.84 | 11.06 | -89.1 | -55.3 | 0.75 | 125 | 140 | 162 | 151 | 871 |
| fs 85 C 1.98 V high | 6.54 | 70 | 1.32 | 12.82 | -83.7 | -55.1 | 1.11 | 130 | 191 | 197 | 194 | 896 |

Every figure meets its limit (gain 4.5 to 7.5 dB, bandwidth 50 MHz, phase error 3 degrees, noise 15 nV/rtHz, ripple -60 dB at 1 MHz and -40 dB at 20 MHz, cell current spread 5 %, each margin 100 mV, VB 150 mV). The gain spans 5.00 dB (sf, -20 C, 1.62 V, high passives) to 6.86 dB (fs, 85 C, 1.98 V, low passives), which leaves 0.50 dB and 0.64 dB to the row's ends against the 0.3 dB aimed for. The narrowest margins are the composite's at fs, 85 C, 1.62 V, high passives (100.4 mV against 100 mV) and the VB headroom at sf, -20 C, 1.62 V, low passives (159 mV against 150 mV). The buffer's midpoint keeps 128 mV or more, 135 mV at fs, -20 C, 1.62 V, low passives.

The loop benches (cmloop, flipped) and the start-up bench were run at the same forty crossings. The common-mode loop keeps 93.6 degrees or more, the VB loop 90.1 degrees or more, the VCMX follower's loop 59.8 degrees (ff, 85 C, 1.62 V, low passives) and the flipped follower's 57.3 degrees (ss, -20 C, 1.62 V, low passives), against 55. The start-up takes at most 1.25 us after the ramp (sf, -20 C, 1.62 V, high passives).

The gain still rises by 0.4 to 0.8 dB from 1.62 to 1.98 V at equal process, temperature and passives, while the cell current moves by under 4 %. The model's block benches at tt, run at 1.62 and 1.98 V, put the rise in the composite's transconductance: 1.307 to 1.379 mS (5.5 %, 0.47 dB), with R_L 808 to 817 Ohm, A_buf 0.918 to 0.921 and A_in 0.983 to 0.984. The composite's transconductance grows faster than the cell's current, and the rest of the rise at the other crossings was not traced.

The first runs of the crossings, on earlier designs, found the fs 85 C 1.62 V failure that the locked fs_hot corner then held, and later the gain above 7.5 dB at eleven crossings at 1.98 V (8.30 dB at ff, -20 C, high passives) with the buffer's midpoint at 68 to 96 mV at five crossings. Both are mended: the first by the bias against the supply (doc/notes/bias-supply.md), the second by the resized midpoint (doc/notes/buffer-midpoint.md).

The buffer's block bench, with bench-made bias lines, measures its sink margin with the load node 150 mV below its level, three times the row's 50 mV input peak. There it keeps 70 to 81 mV at fs and ss, -20 C, and 105 mV or more elsewhere. The load's block bench held its common mode within 2 mV of VCM at every crossing.

The core's own bench (signoff/core.toml, the drawn core alone with bench-made bias lines) was run at the same crossings: 2.01 to 3.37 mS, above the row's 2.95 mS at 12 crossings, all at -20 C with low passives or at 1.98 V (3.37 mS at sf, -20 C, 1.98 V, low passives). The row's window was set 10 % outside the first drawn core's spread at the locked corners, to catch a lost unit or strap, and the bench's bias lines are fixed rather than the chip's PTAT bias. The whole circuit's gain holds at every crossing. The miss stands in signoff/pending.
