# VCMX impedance at 20 MHz

With the loop closed, load_op reported |Z| into VCMX of 655 Ohm at ss_cold, 778 Ohm at tt and 948 Ohm at ff_hot at 20 MHz. Above the Miller pole the output stage looked like roughly 1/gm of a 90 uA PMOS, and with the loop crossing unity at 28 MHz there was little loop gain left at 20 MHz to lower it. A common-mode current into VCMX from unequal copies therefore turned into phase error between the outputs at about this impedance.

Fixed by a super source follower on FB, whose local loop sets the impedance without help from the outer loop. load_op now reports about 90 Ohm at 20 MHz at every corner, and the whole circuit about 55 to 145 Ohm. See load-vcmx-follower.md.
