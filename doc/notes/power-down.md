# Power-down

Port PD, a CMOS input with high for off, turns the converter off. An inverter XIP, XIN in sb_bias makes PDB, and kit transistors on PD and PDB hold every bias line at the rail that turns its devices off. The beta multiplier and its start-up stop, a high-threshold PMOS header cuts the core's PMOS mirrors from VDD, and VCMX is pulled to VSS, so LP, LN, the buffers' midpoints and the outputs are held low rather than left on their own capacitance. With PD low every switch is off and the rows are those of the running converter.

## Switches

The last column gives what the power_down bench measured with that switch alone held off (its gate tied to the rail that keeps it open, or the header held on), on the design of this note.

| device | block | with PD high | why |
|---|---|---|---|
| XSPB | sb_bias | PB to VDD | without it 66 uA at sf_cold, where the current never falls below 1 % of its running value |
| XSPO | sb_bias | PO to VDD | the buffers' sources; without it entry takes 0.074 us instead of 0.048 us at fs_hot |
| XSAP | sb_bias | AP to VDD | the VB amplifier's mirror; without it 0.01 uA more at fs_hot |
| XSNB | sb_bias | NB to VSS | without it 4.1 uA at fs_hot, and entry takes 1.3 us at fs_hot and 1.5 us at sf_cold |
| XSNC | sb_bias | NC to VSS | the core's cascodes and flipped followers; no measured effect |
| XSVB | sb_bias | VB to VSS | without it the operating point is unchanged, but VB keeps its charge in the transient and the supply draws 160 uA at fs_hot and 421 uA at sf_cold after 1 ms |
| XSG | sb_bias | G to VSS | the multiplier's diode; without it 0.08 uA more at fs_hot |
| XSX | sb_bias | X to VSS | the start-up's node, else XUI carries PB's pull-up into G; without it 105 uA at sf_cold |
| XU1 | sb_bias | gate on PD | the start-up chain's pull-up; without it the chain draws 0.18 uA at sf_cold and 0.5 uA at fs_hot |
| XSM | sb_bias | VDDM cut from VDD | header of the core's PMOS mirrors, four lvt devices of 240/0.35, each leaking 0.43 uA/um at fs, 85 C with VGS = 0 and 1.98 V across; held on, 106 uA at fs_hot |
| XSZF | sb_bias | ZF to VSS | the shunt's gate at Z; no measured effect with XSZ in place |
| XSZ | sb_bias | Z to VSS | Z otherwise floats to between 0.9 V and VDD and slows the wake (note Wake after power-down too slow) |
| XSV | sb_load | VCMX to VSS | without it VCMX, LP and LN float up to about 1.4 V at fs_hot and the output followers drive about 50 uA into the loads |

XUK, an NMOS from PB to VSS on the start-up node, and XKI at 2 um serve the wake and are described in the note Wake after power-down too slow. Each of XSNC and XSZF, taken out alone, makes no measured difference, and XSPO only to the entry; they are kept, since each holds a node that nothing else defines in power-down.

A first cut also pulled both cells' flipped-follower gates GM and GR to VSS from sb_bias, with GR brought out of the drawn core as a port, because the copies they hold on seemed to be the mirrors' leakage path. With the header in place neither switch moved the current (1.89 uA at fs_hot against 2.00 uA) or the wake by more than 0.04 us, and the routes would have loaded the copies' gates outside the core's common centroid, so both switches and the GR port were taken out. The core keeps one new port, VDDM.

## Figures

Bench `power_down` (benches/power_down.sp, REF driven, PD from the harness's inverter on its own supply), on the drawn core extracted and the other blocks schematic: `signoff sim signoff/speedbalun.toml power_down --corner tt,ss_cold,ff_cold,fs_hot,sf_cold --samples 0 -j 3` on 2026-12-25.

| figure | row | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|---|
| supply current, operating point (uA) | power_down_current_tt, power_down_current | 1 at tt, 10 | 0.0039 | 0.0003 | 0.0014 | 2.00 | 0.0004 |
| supply current, 1 ms into power-down (uA) | power_down_current_end_tt, power_down_current_end | 1 at tt, 10 | 0.0045 | 0.0012 | 0.0024 | 2.00 | 0.0013 |
| the same, 0.5 ms into power-down (uA) | none | | 0.0054 | 0.0018 | 0.0032 | 2.00 | 0.0019 |
| wake (us) | power_down_wake | 2 | 1.04 | 1.46 | 1.23 | 0.77 | 1.53 |
| entry (us) | power_down_entry | 1 | 0.049 | 0.053 | 0.049 | 0.048 | 0.052 |

The deck starts from the operating point with PD high, lets PD fall at 1 us, and judges the wake from PD falling through half the supply until the main cell's current (read from its bottom resistors against the harness's copy) stays within 10 % and the differential output within 2 mV of their means over the last 10 us before PD rises again at 201 us. The 200 us window serves the auto-reference configuration too, whose undriven REF settles through a time constant of about 16 us. Entry runs from PD rising until the supply current stays below 1 % of its running value. The deck uses the gear rule, because the trapezoidal one leaves a ringing of about 2.6 uA at tt and 16 uA at fs_hot in i(vdd) that does not die out in power-down, and it writes the wake from 0 to 6 us into wake.dat for a datasheet curve.

## The transient's length

After 1 ms the current has stopped moving at fs_hot, the only corner where it is more than a few nA: a 20 ms power-down in a scratch copy of the deck gave 2.0015 uA at 1 ms and 2.0016 uA at 20 ms, and the operating point 2.0016 uA. At the other corners the current falls monotonically as the last floating nodes charge, from 4.5 to 4.0 nA at tt and from 1.3 to 0.7 nA at sf_cold between 1 and 20 ms, so the figure at 1 ms bounds what follows. The planted fault below shows why both figures are kept: with VCMX left floating, the current at fs_hot was 5.6 uA after 0.5 ms, 42 uA after 1 ms and 52 uA at the operating point, and at ff_cold and sf_cold the operating point read 5.4 and 5.8 uA while the 1 ms transient read a few nA.

## What the operating point leaves open

The nodes that only leakage defines in power-down, above all the cells' composite sources S and bottoms B inside the core, which no switch reaches, charge over tens of milliseconds at the cold corners. Their level at the operating point is set by leakage currents comparable to gmin's, so it moves with the solver's settings: the supply current at tt reads 3.9 or 55 nA depending on the source arrangement, and the wake at sf_cold reads 1.20, 1.53 and 1.55 us with gmin at 1e-14, 1e-12 and 1e-11. From a power-down of finite length the wake at sf_cold is shorter: 1.02, 1.03, 1.07 and 1.22 us after 10 us, 100 us, 1 ms and 20 ms. The row judges the operating point, the longest power-down.

## Mode changes

Two cases were run once and are not rows, on the netlist of the sign-off configuration: `signoff sim doc/curves/curves.toml power_down_ramp power_down_held --corner tt,ss_cold,ff_cold,fs_hot,sf_cold --samples 0 -j 3` on 2026-12-25. Both ramp VDD from 0 over 10 us while PD's driver sits on its own supply.

PD toggled during the ramp (benches/power_down_ramp.sp): PD is high from 3 to 5 us and from 7 to 9 us and low from then on. The converter came up at every corner, and the settling time, counted from the end of the ramp as the startup row counts it and including the differential output within 2 mV, is at most 0.32 us. While PD is high the supply draws 4.1 to 7.2 uA, the current that charges about 25 pF of wells and held lines as VDD rises, about what the held case draws at the same point.

PD held high through the ramp and released at 30 us (benches/power_down_held.sp): the multiplier stays off until PD falls, the supply draws at most 7.3 uA during the ramp and then the power-down current, and the wake, as the power_down bench counts it, is at most 1.24 us.

| figure | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|
| toggled: current at 5 us, PD high, VDD at half (uA) | 5.05 | 4.23 | 5.16 | 7.23 | 4.14 |
| toggled: current at 9 us, PD high, VDD at nine tenths (uA) | 4.38 | 4.23 | 4.85 | 6.62 | 4.10 |
| toggled: settling after the ramp (us) | 0 | 0.32 | 0.14 | 0 | 0.28 |
| held: largest current during the ramp (uA) | 5.09 | 4.70 | 5.49 | 7.28 | 4.60 |
| held: current from 25 to 30 us (uA) | 0.014 | 0.008 | 0.009 | 2.01 | 0.007 |
| held: wake after release (us) | 0.89 | 1.24 | 1.17 | 0.77 | 1.20 |

## Planted fault

A copy with the VCMX pull-down XSV's gate on VSS instead of PD (tests/faults/vcmx_pull_down_gate.patch) fails power_down_current at fs_hot with 51.7 uA against 10 uA, and also the transient's current row (41.6 uA) and entry, which never completes at fs_hot (`signoff sim` of power_down at the five corners on a patched copy). Its wake stays at 0.78 to 1.54 us. 

## Over mismatch

The power_down bench was run over 30 fixed-seed mismatch samples at the two corners where it is tightest, on the design of commit 201854c (`signoff sim signoff/speedbalun.toml power_down --corner fs_hot --samples 30` and the same at sf_cold). At fs_hot the power-down current reads 1.75 to 1.81 uA from the operating point and after 1 ms, the wake 0.71 to 0.87 us and the entry 0.046 to 0.052 us. At sf_cold the wake reads 1.37 to 1.90 us (sigma 0.14 us), so every sample holds the 2 us row, but with only 0.1 us to spare at the worst sample.
