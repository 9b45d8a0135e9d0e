# Core layout

sb_core is drawn by layout/sb_core.tcl, one Magic script that calls the kit's device generators (nfet_01v8_lvt, pfet_01v8_lvt, res_high_po_2p85 and cap_mim_m3_1) and writes build/layout/sb_core.mag, its subcells and sb_core.gds. `make layout` runs it. Every size sits in the table at the top of the script (total w, l and fingers as in the schematic, then the fingers of one placed unit), and placement and wires are computed from it. doc/sb_core.png is drawn from the GDS by layout/picture.py.

## Placement

The devices stand in thirteen rows, stacked from the bottom. Each row holds units of one finger width, and the units of matched devices are interleaved in mirrored order (A B B A, or A B C D D C B A for four devices), so that every device of a group has nearly the same centroid. A one-finger dummy with its gate, source and drain on the row's body net closes each end of a MOS row, and a resistor with both ends on VSS closes each end of a resistor row.

| row | devices | unit | units per device | order |
|---|---|---|---|---|
| 1 | XRB of both cells | res_high_po 2.85 by 3.4 | 1 | A B |
| 2 | copy degeneration XRSLP, XRSPD, XRSLN, XRSRP | res_high_po 2.85 by 4.5 | 1 | A B C D |
| 3 | mirror degeneration XRMD, XRMC, XRRD, XRRC | res_high_po 2.85 by 6 | 1 | A B C D |
| 4 | copies XMLP1, XMPD1, XRLN1, XRPD1 | 1 finger of 20/0.5 | 5 | A B C D D C B A, repeated |
| 5 | cascodes XMLP2, XMPD2, XRLN2, XRPD2 | 1 finger of 20/0.5 | 5 | as row 4 |
| 6 | XMB of both cells | 1 finger of 25/0.5 | 5 | A B B A A B B A A B |
| 7 | XMH of both cells | 1 finger of 10/0.5 | 1 | A B |
| 8 | XMS of both cells | 2 fingers of 20/2 | 5 | A B B A A B B A A B |
| 9 | XMF of both cells | 7 fingers of 20/0.7 | 2 | A B B A |
| 10 | XMN of both cells | 10 fingers of 20/1 | 4 | A B B A A B B A |
| 11 | XMP, then XMI, of both cells | 4 fingers of 20/0.35, 1 finger of 20/2 | 10, 5 | A B B A, repeated |
| 12 | PMOS mirrors XQMD1, XQMC1, XQRD1, XQRC1 | 2 fingers of 10/0.35 | 4 | A B C D D C B A, twice |
| 13 | XCG of both cells | MIM 20 by 20 | 1 | A B |

The NMOS rows on VSS and the resistor rows sit in a p-tap ring, and the PMOS rows in an n-well with an n-tap ring on VDD. XMF (body at INL) and XMN (body at S) need isolated p-wells, so rows 9 and 10 each sit in one deep n-well whose ring goes to VDD. Inside it, every run of units on one body gets its own p-well pocket with a p-tap ring on that body net, and n-well strips 1.1 um wide part the pockets. Row 9 therefore has three pockets (A, B B, A) and row 10 five.

Each row carries its own metal2 tracks, one for each net: the sources and drains over the diffusion, reached by via1 on each contact column, and the gates above the units, reached by a metal1 stub from each unit's gate strap. Resistor ends reach tracks above and below their row. Every net that has more than one track, and every port, gets a vertical metal3 trunk in a channel left of the rows, where trunks with disjoint spans share a lane. The MIM plates leave on metal4 and drop to metal3 2 um below the cap. The ports are labelled on their trunks.

## Results

`signoff run signoff/core.toml` ends in SIGNOFF PASS, with these results.

| check | result |
|---|---|
| drc | no violation in Magic's full rules and the kit's KLayout deck (density and antenna rules not run) |
| lvs | 38 devices and 10 ports match |
| pex | 3993 fF of wiring capacitance, no resistance (parasitics "c") |
| area | 54753 um2 (165.5 by 330.9 um) |
| fault core_gate_strap | caught by lvs |

The core's row, core_gm, is the differential transconductance d(I(LP) - I(LN))/dV(IN) at IN = REF with LP and LN held at 0.9 V, from benches/core/transconductance.sp, whose bias lines are diodes and a 1/40 copy of one cell's follower and composite made in the bench. Its limits sit 10% outside the schematic's values.

| corner | schematic (mS) | extracted (mS) |
|---|---|---|
| tt | 2.266 | 2.266 |
| ss_cold | 2.377 | 2.361 |
| ff_hot | 2.141 | 2.152 |
| fs_hot | 1.919 | 1.931 |
| sf_cold | 2.427 | 2.407 |

The wiring capacitance that matters most is 101 fF on LP and 103 fF on LN (the schematic estimates 20 fF), 185 fF on each G, 245 fF on each B, 275 fF on INL and 520 fF on S, which includes the pocket's well capacitance to the deep n-well.

The whole circuit was also run once with the extracted core in place of the schematic one, in a scratch copy of the project whose speedbalun.toml named the layout and whose ac and offset benches read no device inside the core. This run is outside CI and is not committed.

| corner | gain (dB), schematic / extracted | bandwidth (MHz) | phase error (deg) |
|---|---|---|---|
| tt | 6.84 / 6.84 | 161 / 138 | 0.15 / 0.28 |
| ss_cold | 5.35 / 5.29 | 126 / 111 | 0.42 / 0.55 |
| ff_hot | 7.03 / 7.07 | 192 / 158 | 0.11 / 0.03 |
| fs_hot | 2.99 / 3.00 | 161 / 135 | 1.88 / 1.28 |
| sf_cold | 5.11 / 5.04 | 128 / 113 | 0.42 / 0.55 |

The systematic offset at tt stays below 1 uV, because capacitance alone leaves the DC operating point of the two cells equal. Note that the fs_hot gain of 3.0 dB is below the specification's 4.5 dB on the schematic as well.

## LVS sizes

Magic extracts every finger as a device of its own, with w equal to the finger width and nf absent. signoff merges the parallel fingers and compares total W and L, which must agree within 1%, and it does not compare the finger count: a trial that drew the PMOS mirrors as four fingers of 20 um in place of eight of 10 um still matched. The script therefore draws fingers of w/nf from the table, so that the layout keeps the schematic's finger count as well as its total width. A trial that changed XMP, the copies, their degeneration and XCG in both the schematic and the table alone gave a clean DRC and a match.

## Failures on the way

- capm.11 failed 202 times on the first DRC run. The two MIM caps stood 0.6 um apart, and each cap's metal3 plate was unrelated metal3 within 1.34 um of the other's capm. The caps now stand 1.6 um apart.
- The first layout split each degeneration resistor into two series halves, for common-centroid order, and the extracted core gave 3% more transconductance than the schematic (and 0.35 dB more gain in the whole circuit). Each res_high_po instance in the kit's model carries its own head resistance and an end correction of its length, so two halves of a 4.5 um resistor are about 22% higher than one. LVS cannot see this, since resistor bodies are not compared. The resistors are now whole, and their order is interleaved only. They can be split again once the schematic splits them the same way.
- The bench lost its vectors after the second operating point, because each op starts a new plot. The values that carry over are now kept in shell variables.
- Magic exits with status 0 after an error in the script, so `make layout` also tests that build/layout/sb_core.mag was written, and the script empties build/layout before any check.

## Open

Only the MOS units are in common-centroid order. The resistors, XMH and the caps have one unit per device and are interdigitated only. Most of the bounding box is empty, because rows of very different widths share one stack and one trunk channel, and the trunks make LP and LN about five times the schematic's estimate. A second stack on the other side of the channel, with XMN and XMP each split over two rows, would shorten the trunks and the box. signoff/speedbalun.toml does not name this layout yet, so the locked rows still simulate the schematic core, and the whole-circuit benches must first stop reading devices inside the core (@m.xdut.xcore...), which the extracted netlist renumbers.
