# Model path fit

The first model fitted each path, and the buffers, with one real pole and a delay up to 1 GHz. At tt it gave 6.35 dB of gain against the transistors' 7.01 dB and 2.3 degrees of phase error against 1.25 degrees, with the input noise already within 0.5 %. The buffers' response is not a single pole above 300 MHz, so the fit pulled their gain at 1 MHz down to 0.84 from the measured 0.94. The paths peak slightly near 50 MHz, where the flipped follower's loop has about 60 degrees of margin, and both carry a slow doublet of a few MHz that moves their ratio by 0.45 dB and their phase by under a degree below 5 MHz.

Each path is now fitted with a gain, a pole pair and a delay between 5 and 300 MHz, and the buffers between 100 kHz and 100 MHz. The model's gain lies 0.03 to 0.08 dB below the transistors' and its bandwidth within 4 %. The phase error still lies 0.14 to 0.46 degrees high.

A second form was tried at tt outside CI and not taken: the core's two-port output admittance, the load's two-port impedance with VCMX, and the buffers' common-mode transfer, all as measured. It matched the gain to 0.01 dB up to 100 MHz but gave 1.93 degrees of phase error at 20 MHz, further from the transistors' 1.25 degrees than the simple form. The whole circuit at the same corner shows 1.80 degrees between LP and LN and 1.25 degrees at the outputs, so the rest of the difference lies in couplings between blocks that the separate benches do not hold, such as the bias lines that the core, the load and the buffers share at the top level. It was not traced further.
