# Buffer midpoint at the high supply

The buffer's midpoint sink XMS kept only 68 mV above its saturation voltage at fs, -20 C, 1.98 V with low passives, and 90 to 96 mV at four more crossings (doc/notes/crossings.md, first table). MID sits one lvt diode's gate-source voltage below OUT, and at fs -20 C the slow NMOS raises that voltage to 0.53 V at 124 uA, while the high supply and the low passives push the sink to 285 uA, where its saturation voltage is 0.12 V.

A wider sink at the same length does not help, because XMS copies the NB diode's density: doubling its width doubles its current and leaves its saturation voltage where it was (320/2 gave 67 mV). The midpoint was instead raised. XM1 and XM2 are 1280/0.5, twice as wide, which lowers the diode's gate-source voltage by about 25 mV, and the diode carries less current: the output source is 90/1 over a 36 um degeneration resistor (about 93 uA, 40 uA of it into the load) and the sink 120/2. The degeneration drop stays near 0.2 V, so the source's share of the offset is unchanged.

| change (schematic, headroom bench, bias of the design before the supply hold) | fs -20 C 1.98 V low | fs -20 C 1.62 V low | fs 85 C 1.98 V low | ss -20 C 1.98 V low |
|---|---|---|---|---|
| 640/0.5, sink 160/2, source 120/1 | 67.9 mV | 95.7 mV | 92.1 mV | 89.6 mV |
| 1280/0.5, same currents | 93.2 mV | 120.7 mV | 125.6 mV | 114.8 mV |
| 1280/0.5, sink 120/2, source 90/1 | 107.0 mV | 135.5 mV | 143.1 mV | 129.1 mV |

The last row was run at all forty crossings with `build/scratch` copies of benches/headroom.sp on the schematic; its lowest buffer margin is 107 mV. The wider followers and the lower current cost 0.1 to 0.2 dB of gain and lower the bandwidth at tt from 114 to 102 MHz on the schematic.
