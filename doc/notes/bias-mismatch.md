# Bias under mismatch

The rows are judged at the nominal corners, and only the offset sigma is judged over mismatch (30 samples at tt, 3.51 mV against 4 mV). Mismatch runs at the other corners, made outside CI with `signoff sim ... --samples 30` on the drawn core, show the bias current moving more than the rows allow for.

| run | bias current (uA) | main cell current (uA) | figure |
|---|---|---|---|
| ac at sf_cold, 30 samples | 6.46 to 9.76, sigma 0.77 | 108 to 211, sigma 26 | gain 2.74 to 6.99 dB over 28 live samples; 3 samples outside the alive window |
| ripple at tt, 30 samples | 9.08 to 12.2, sigma 0.73 | 171 to 284, sigma 27 | ripple -95.8 to -48.1 dB at 1 MHz, 18 above -60 dB; -78.5 to -41.9 dB at 20 MHz |
| bias_supply at ss_cold, 12 samples | 6.62 to 9.65, sigma 0.78 | 115 to 218, sigma 28 | the committed design before the bias was held against the supply gave sigma 0.48 and 18 uA |

The beta multiplier's current is its PTAT voltage, about 41 mV at -20 C for its ratio of four, over its resistor. A millivolt between XM1 and XM2 moves it by about 2.4 %, and the ratio error of the 10/1 PMOS pair XP1 and XP2 enters it through the logarithm. The cell current copies that, and the gain, which runs near weak inversion, follows the cell current by about 1 dB for 12 %. The ripple at 1 MHz is the two cells' offset times the supply's pull on the cell current, so it follows the offset sample by sample.

A wider PC drop (0.3 V instead of 0.2 V over the copies' cascodes) made no difference (bias sigma 0.85 uA at sf_cold, gain 2.67 to 7.08 dB). The fix is area in the multiplier (XM1, XM2, XP1 and XP2 four times larger) with the start-up checked again, or a trimmed bias; it is not made here, and both rows stand in signoff/pending.

The fix taken was neither: VB now comes from a constant-transconductance loop of composite replicas with no mirror between it and the cells (doc/notes/bias-centring.md). Over 30 samples the main cell current's sigma is 2.1 % at tt and 2.3 % at sf_cold, and the gain holds at three sigma at every locked corner. The ripple over mismatch at tt is still listed, with 19 of 30 samples above -60 dB at 1 MHz and 1 of 30 above -40 dB at 20 MHz (`make mismatch` at commit a0e51eb). The beta multiplier of this note still sets NB, PB, PO and PC, and its 9 % current spread still reaches the gain through those lines (about 0.17 dB of sigma) and the phase error: one of 200 samples at sf_cold, with that multiplier's current 32 % above nominal, gives 6.8 degrees.
