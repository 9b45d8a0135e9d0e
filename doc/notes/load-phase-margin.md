# Common-mode loop phase margin

The first cut used 20 uA tails and a 50 uA output stage with about 0.8 pF of Miller capacitance and a 1.2 kOhm zero resistor. load_cmloop gave 21 degrees at tt and 31 degrees at ss_cold with the loop crossing unity near 55 MHz. The FB node carries the output stage's drains and, through half of R_L, the load nodes and the buffer inputs, so with 50 uA its pole was near 110 MHz, and the buffer pole near 230 MHz followed close behind.

The fix halved the tails to 10 uA, raised the output stage to 90 uA, and set the zero resistor to about 2.6 kOhm (zero_length = 10) and the Miller capacitor to about 1 pF (cap_side = 22). The loop now crosses unity at 28 MHz with 80 degrees at tt, 87 at ss_cold and 73 at ff_hot.
