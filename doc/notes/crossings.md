# Crossings, first run

The whole configuration was run once outside CI on 2026-12-24 on the schematic of commit 2f95e24, with five extra corners in an uncommitted copy of signoff/speedbalun.toml: ff at 85 C and 1.62 V with low passives, ss at -20 C and 1.62 V with low passives, ff at 85 C and 1.98 V with high passives, and sf and fs at 27 C and 1.8 V. The mismatch run and the rows of the typical corner alone were not repeated there.

| row | ff 85 C 1.62 V | ss -20 C low passives | ff 85 C high passives | sf 27 C | fs 27 C |
|---|---|---|---|---|---|
| gain (dB) | 5.13 | 5.27 | 7.31 | 6.59 | 6.89 |
| bandwidth (MHz) | 183 | 205 | 118 | 170 | 148 |
| phase_error (deg) | 0.46 | 0.01 | 0.19 | 0.21 | 0.01 |
| noise (nV/rtHz) | 12.0 | 9.8 | 11.9 | 10.6 | 10.1 |
| function (dB) | 5.00 | 5.27 | 7.18 | 6.57 | 6.80 |
| imbalance (dB, stretch) | 0.61 | 0.11 | 0.14 | 0.09 | 0.23 |
| composite_headroom (mV) | 127 | 531 | 121 | 512 | 166 |
| copy_headroom (mV) | -114 | 105 | 191 | 132 | 37 |
| vb_headroom (mV) | 495 | 175 | 821 | 376 | 607 |

Every binding row holds at every crossing. The copy margin fails at ff 85 C 1.62 V and is short at fs 27 C. There the buffers' level shift puts LP and LN near 1.17 V, and with the PMOS mirrors' 0.3 V of degeneration the PMOS copies leave saturation at the low supply, which also shows as 0.61 dB of imbalance. Not mended yet. The cure is a smaller level shift in sb_buf at fast NMOS corners, or less degeneration in the PMOS mirrors, and the case stays in the pending list until the crossings are run again.
