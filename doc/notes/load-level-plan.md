# Load level plan

LP and LN must sit above the floor of the cascoded NMOS copies and below the ceiling of the PMOS copies at every corner, with the input's 50 mV peak on top. The floor is the cascode's source plus its saturation voltage. The ceiling is the PMOS copy's source (VDD less its degeneration drop) less its saturation voltage. The copy_headroom row then asks for 100 mV more on each device over the swing.

The first buffer (an NMOS LVT follower, then a PMOS LVT follower) put LP at OUT + VGS(N) - VSG(P). The kit's pfet_01v8_lvt threshold moves much further over the corners than the NMOS one. At 1 uA/um and L = 0.35 um its VSG is 0.19 V at fs_hot and 0.63 V at sf_cold, while the nfet_01v8_lvt VGS at the same density stays between 0.48 and 0.59 V at all five corners, and a longer PMOS only shifts the whole span. LP therefore moved from 0.79 V at sf_cold to 1.28 V at fs_hot, where the PMOS copies sat in triode (copy margin -240 mV) and the gain fell to 2.99 dB.

The buffer now keeps PMOS devices out of the level path. An nfet_01v8 follower takes LP down to MID, and a diode-connected nfet_01v8_lvt at the same density carries the output current from OUT down to MID. Both share one isolated p-well with their bodies at MID. The difference between the two thresholds is 0.106 to 0.118 V at all five corners (single devices at 1 uA/um in 50/0.5), so LP sits 0.11 to 0.14 V above OUT wherever the common-mode loop holds OUT.

The plan on the schematic, from an operating point at IN = REF of the design as committed:

| corner | floor (V) | LP (V) | ceiling (V) | copy_headroom over the swing (mV) |
|---|---|---|---|---|
| tt | 0.55 | 0.92 | 1.52 | 156 |
| ss_cold | 0.43 | 0.93 | 1.43 | 128 |
| ff_hot | 0.70 | 0.91 | 1.61 | 136 |
| fs_hot | 0.63 | 0.91 | 1.25 | 170 |
| sf_cold | 0.44 | 0.94 | 1.44 | 137 |

The window is narrowest at fs_hot, where the PMOS copies' saturation voltage is largest. The PMOS mirrors were widened from 80 to 240 um, which also serves the offset sigma, and their degeneration is about 0.18 V. The levels come from an operating point of the committed design, and the margins over the swing from `make test` at commit 0c774d0 (signoff/margins.toml, on the schematic). The worst copy margin over the swing is not at IN = REF, because the composite is exponential and the main cell's current rises by up to twice its rest value at the input's peak.
