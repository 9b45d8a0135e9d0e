# Buffer source mismatch

The level-restoring buffer's output source XMC feeds the lvt diode and the load. Its current error flows through the buffer's whole output impedance (1/gm of the follower plus 1/gm of the diode, about 0.9 kOhm), so one millivolt of its threshold moves OUT by about 1.1 mV. With XMC at 120/1 on PB, its mismatch alone gave 0.94 mV rms at the differential output (an operating-point run over 100 seeds with every other device's mismatch removed), and the design's total was 3.43 mV over the row's 30 samples.

XMC now has 1.6 kOhm of res_high_po degeneration, about 0.2 V, and its gate comes from a new line PO in sb_bias: a 10/1 diode at a twelfth of the current with twelve times the resistance, fed from NB. The offset sigma on the schematic fell to 2.68 mV. PB also lost the sources' gates, so the start-up at sf_cold fell from 1.73 to 1.30 us.
