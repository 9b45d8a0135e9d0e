# Wake after power-down too slow

With the first set of power-down switches, the wake took 2.88 us at ss_cold and 3.00 us at sf_cold against 2 us, from the operating point with PD high (bench `power_down`). The other three corners gave 1.19 to 1.77 us. The start-up from a 10 us supply ramp took 1.12 and 1.82 us at the same two corners, because there the bias lines rise with the supply, while a wake starts from lines held at the rails.

## Cause

Waveforms of every node at sf_cold showed three stretches in a row, each waiting for the one before.

| stretch | sf_cold | what is slow |
|---|---|---|
| PD falling to the beta multiplier running | 1.0 to 2.8 us | power-down leaves PB at VDD, where every PMOS on it is off; only the start-up injector XUI pulled it down, through the few hundred nA it puts into the multiplier's diode and XM2's copy of them, at about 0.5 V/us |
| multiplier running to NB up | about 0.3 us | NB's sinks are charged by its 8 uA diode current; the VB start-up waits for NB by design |
| XKI on to VB settled | about 1 us | VB has to rise 1.45 V into the gates of both cells' and the replicas' composites on XKI alone |

Two floating nodes make the last stretch longer. Z, the replicas' PMOS gate, floats to between 0.9 V and VDD in power-down, and the cells' composite sources S to as much as 1.4 V at the cold corners. When they fall to their levels as the bias comes up, they drag VB below VSS through the composites' gate capacitance, to -0.3 V at tt, so that VB starts its rise from there.

## Fix

Three changes in sb_bias, each needed at the cold corners (wake at ss_cold and sf_cold with the other two in place):

| change | without it (us) |
|---|---|
| XUK, an NMOS from PB to VSS on the start-up node X, which pulls PB down while the start-up runs and lets go when X falls | 2.67 and 2.82 |
| XSZ, a switch holding Z at VSS in power-down | 1.29 and 1.41 from the operating point the bench finds, but 2.00 and 2.04 at sf_cold from operating points found with gmin at 1e-14 and 1e-11, where Z floats to other levels |
| XKI 2 um wide instead of 1 um | 1.96 and 2.11 |

The wake is now 0.77 to 1.53 us. The start-up row improves to 0 us at ss_cold and 0.74 us at sf_cold. The gain and bandwidth are unchanged to five digits, the phase error moves by at most 0.0005 degrees and the cmloop bench's margins by at most 0.002 degrees (`signoff sim` of ac, startup and cmloop at the five corners, against the same runs without the change).

The wider XKI slews VB faster, and the flipped followers then let the cell current overshoot while VB arrives. After a wake the main cell's current peaks 68 % above its settled value at ff_cold and 34 % at fs_hot (18 % and 3 % with the 1 um XKI), and from a supply ramp 76 % at fs_hot (43 % before). The overshoot stays above 10 % for 250 ns at ff_cold and about 10 ns elsewhere, and lies within the wake figure. A 1.5 um XKI gave 1.69 us at sf_cold with 40 % at ff_cold; the 2 um one was kept for the margin at sf_cold.

The faster VB also mends the start-up over mismatch: 30 samples at sf_cold settle in 0 to 0.94 us (sigma 0.18 us) after the 10 us ramp, where 6 of 30 had taken more than 2 us with the 1 um XKI (`signoff sim signoff/speedbalun.toml startup --corner sf_cold --samples 30` on the design of commit 201854c).
