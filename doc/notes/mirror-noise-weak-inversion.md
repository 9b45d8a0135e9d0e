# Noise of weak-inversion mirrors

The first whole-circuit noise run gave 17.6 nV/rtHz at tt. The bottom device of each cell (XMB) gave 9.9 nV/rtHz at the output and each NMOS copy 5.3 to 5.8, because the mirrors ran in weak inversion, where their gm, and so their current noise, is as large as the composite's. The same gm/Id made each copy's threshold mismatch a 1.6 % current error.

The NMOS mirrors now have about 0.15 V of res_high_po source degeneration. That needed B and the copies' drains about 0.1 V higher, which the composite PMOS could not give at ff_hot. Its body was moved from S to VDD, which raises its source-gate voltage by 0.2 V at ff_hot and 0.12 V at ss_cold, and the composite NMOS was widened to 400/0.5 to keep VDD - VB above 0.15 V at ss_cold. The noise bench then gave 11.4 to 12.4 nV/rtHz over the three corners, and 10.3 to 11.1 after the larger devices of the second offset attempt.
