# VCMX follower and common-mode loop bandwidth

The first fix drove FB from a plain PMOS source follower behind the two-stage amplifier. It lowered |Z| into VCMX at 20 MHz from about 780 Ohm to about 150 Ohm, yet the whole-circuit phase error only fell from 3.7 to 1.5 degrees at tt, against -0.6 degrees with VCMX held by an ideal capacitor.

The cause was the loop itself, not the impedance. Unequal copies put an in-phase common mode of a few percent of the differential swing on the outputs. A loop that still had a gain of about 2.5 at 20 MHz answered it through a -90 degree path, which turned it into a quadrature common mode on VCMX.

The fix separates the two jobs. A super source follower (XMF, XMX, XMN) gives VCMX its low impedance through a fast local loop, damped by XRX in series with XCX. The outer loop was slowed to about 1 MHz by 2.5 uA tails and a 4 pF Miller capacitor, so at 20 MHz it has too little gain to add quadrature. Whole-circuit phase error is now 0.2 to 0.5 degrees, and the loop margin is 93 to 95 degrees.

The follower's output is inductive, and against the capacitance at FB it left a peak of 1.6 to 2.6 kOhm in |Z| into VCMX near 300 MHz. A snubber of about 500 Ohm and 4 pF from FB to VSS cut the peak to about 450 Ohm and left 55 to 145 Ohm at 20 MHz. The shunt's drain is now a port of its own (SHUNT), so the cmloop bench opens the local loop between SHUNT and FB and prints its margin, 70 to 88 degrees over the corners.
