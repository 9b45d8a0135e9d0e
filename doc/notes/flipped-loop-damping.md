# Damping of the flipped-follower loop

The flipped follower that holds B closes a local loop through XMB and XMH. A 5 uA current step into B rang with 28 % overshoot at tt, and the transfer from B to G peaked by 3 dB, which for a two-pole loop means a phase margin near 41 degrees. The second pole sits at B, where the drain of the 800 um composite PMOS loads XMH, and the crossover, set by XMB's degenerated gm against the copies' gate capacitance, was no lower than that pole. Doubling XMH's current raised the pole too little, because XMB's gm rose with it.

A 0.8 pF MIM capacitor from G to VSS now holds the crossover lower. The flipped bench gives 5 % overshoot, an estimated 64 degrees, at every corner. The loop sets the bandwidth of both signal paths alike, so the phase error did not grow, but the whole-circuit bandwidth fell from 308 to 161 MHz at tt and from 248 to 126 MHz at ss_cold.

The step estimate was replaced by a measured margin. The main cell's flipped follower now has its drain on a port of its own (HM), joined to G at the top level, and the flipped bench opens the loop there with Middlebrook's voltage and current injection, as the cmloop bench does for the other loops. With the larger composite PMOS and bottom device the measured margin was 56.6 degrees at ss_cold, so the capacitor went from 20 by 20 to 23 by 23 um (about 1.1 pF), which gives 59 to 63 degrees and costs about 10 MHz of bandwidth at ss_cold.
