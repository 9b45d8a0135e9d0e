# Bias against the supply

The main cell's current rose by 18 % from 1.62 to 1.98 V (doc/notes/gain-supply.md), because the beta multiplier, its copies into NB and NC, and the VB source all sat at drain voltages that moved with VDD. The bias now holds it within 0.8 to 3.4 % at the five locked corners (bench `bias_supply`, row cell_current_supply, at most 5 %). Four faults were met on the way.

## The cascodes

Every PMOS copy of PB in sb_bias is cascoded from a line PC, a diode at the cascodes' density under a drop of about 0.2 V in a res_high_po, so that each copy sits at the reference's drain voltage. XM2 is cascoded from a line NM. The VB source XP8 takes no cascode, since VDD - VB is under 0.2 V at sf_cold; its reference XP7 has its drain Q held at VB by a follower from VB and a diode back up, in a loop that sets XP7's current. The beta multiplier itself now moves by 0.8 to 1.6 % over the supply.

## Fault 1: the VB loop had a right-half-plane pole

With Q at VB, XP8's output conductance cancels against XP7's, and whatever drives XP7's current from a node that follows VB adds a negative conductance at VB. The 12.5 uA sink under the follower did so (2 to 4 uS at l = 1), and the cmloop bench found the VB loop's phase near -180 degrees at 1 kHz at tt, ss_cold and sf_cold, so it gave no margin.

- Cascoding the sink from NC: NC is 1.26 V at fs_hot, which put the cascode's source above its drain. Still -178 degrees at fs_hot.
- From NM with the follower and diode made lvt and short, to lift QS: the cascode was still in triode at fs_hot, where VB is lowest (QS 0.49 V, NK 0.34 V).
- From its own line NW, a narrow long diode in strong inversion, the cascode works at every corner, but the residual of the cancelled XP8 conductance was still negative at tt, ff_cold and fs_hot (phase -83 to -144 degrees at 1 kHz).
- A res_xhigh_po of about 2 MOhm from VB to VSS makes the conductance positive at every corner (phase -2 to -9 degrees at 1 kHz). VB is held against VSS by the loop, so its 0.6 uA does not follow the supply. A 1 MOhm resistor tried first took 10 to 16 % of the cell current at the cold corners.

## Fault 2: the start-up slowed to 2.7 and 3.3 us

With XM2 cascoded from NM, and NM fed from PB, the multiplier could not close its loop until PB had fallen far enough to bias NM, so the start-up row read 2.67 us at ss_cold and 3.26 us at sf_cold. A follower from the start-up node X into NM and a four times wider XM2C brought it to 0.95 and 1.03 us.

## Fault 3: the gain fell by 1.6 dB

Before the cascodes, the 1 um PMOS copies ran about 5 % above the reference by channel-length modulation, and the gain was centred on that. Cascoded, they copy it exactly, and the cell current and gain fell (5.39 dB at tt, 4.23 dB at sf_cold). The NB copy XP3 is now 5 % wider, which gives 5.00 to 6.86 dB at the five corners (schematic bias, extracted core).

## What is not cascoded

The cells' XMI (2 um long) and the replica's XRI serve the flipped followers. XRI is cascoded, because RG sits far below the cells' G. The buffers' PO copies XMC and the load's VCMX source XMB are 1 um PMOS devices whose drains sit at levels held against VSS, so their current moves with VDD. They set neither the cell current nor its gm; the crossings hold the gain row with them as they are (doc/notes/crossings.md).

## Operating points and start-up as built

Operating points of the schematic (`signoff sim --schematic`, a scratch deck outside the project, on the design of commit 4cedc0e) give the drain room above BSIM's saturation voltage of the new devices. The cascoded PMOS copies sit closest: at ss_cold XP4 keeps 12 mV, XP3 27 mV and XP1 29 mV, at sf_cold 34 to 52 mV. All copies and the reference XP2 sit at the same drain voltage, so the ratios hold, and the rows are met; a larger PC drop would give them room without changing the ratios, and was not taken. XQF keeps 0.11 V of drain (56 mV above saturation) at sf_cold, XN8 82 mV at fs_hot, XP8 119 mV at sf_cold.

The start-up waveform of `make curves` shows the multiplier starting 0.2 to 0.3 us after the supply ramp at ss_cold and sf_cold. The cell current spikes to about 260 uA for a few nanoseconds, and the output common mode overshoots to about 1.2 V and settles near 12 us, 2 us after the ramp. The start-up row judges the bias and the cell current only (1.01 and 1.25 us there).
