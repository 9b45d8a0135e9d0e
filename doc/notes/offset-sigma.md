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
