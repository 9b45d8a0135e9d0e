# VCMX impedance at 20 MHz

With the loop closed, load_op reports |Z| into VCMX of 655 Ohm at ss_cold, 778 Ohm at tt and 948 Ohm at ff_hot at 20 MHz. Above the Miller pole the output stage looks like roughly 1/gm of a 90 uA PMOS, and with the loop crossing unity at 28 MHz there is little loop gain left at 20 MHz to lower it. A common-mode current into VCMX from unequal copies therefore turns into phase error between the outputs at about this impedance. Not fixed. A lower impedance needs either more loop bandwidth, which the buffer pole near 230 MHz does not allow at 65 degrees, or an output stage whose own impedance is low, which at VCMX near 0.9 to 1.2 V has no headroom for a flipped voltage follower without a level shift.
