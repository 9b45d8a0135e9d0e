# Core layout

sb_core is drawn by layout/sb_core.tcl, one Magic script that calls the kit's device generators (nfet_01v8_lvt, pfet_01v8_lvt, res_high_po_5p73, res_high_po_2p85 and cap_mim_m3_1) and writes build/layout/sb_core.mag, its subcells and sb_core.gds. `make layout` runs it. Every size sits in the table at the top of the script (total w, l and fingers as in the schematic, then the fingers of one placed unit), and placement and wires are computed from that table and the row lists. doc/sb_core.png is drawn from the GDS by layout/picture.py.

## Placement

The devices stand in fifteen rows in two stacks, left and right of one vertical trunk channel. Each row is a cell of its own whose tracks end at the channel; the left stack's cells are mirrored, so the order in the table below runs from the channel outward on both sides. Each row holds units of one finger width, and the units of matched devices are interleaved in mirrored order (A B B A, or A B C D D C B A for four devices). A long device group is folded over several rows: its units are shared evenly among the rows, and every other row takes the group in reverse order, so that the folded rows read A B B A over B A A B. A one-finger dummy with its gate, source and drain on the row's body net closes each end of a MOS row, and a resistor with both ends on VSS closes each end of the resistor row.

| stack | row | devices | unit | units per device in the row | order from the channel | size (um) |
|---|---|---|---|---|---|---|
| left | 1 | XMN of both cells, part 1 of 4 | 20 fingers of 20/1 | 1 | A B | 66.5 by 28.3 |
| left | 2 | XMN, part 2 of 4 | as row 1 | 1 | B A | 66.5 by 28.3 |
| left | 3 | XMP of both cells, part 2 of 2 | 6 fingers of 20/0.35 | 5 | B A A B B A A B B A | 52.0 by 25.7 |
| left | 4 | XMP, part 1 of 2, then XMI of both cells | 6 fingers of 20/0.35, 1 finger of 20/2 | 5, 5 | A B B A A B B A A B, twice | 85.5 by 26.8 |
| left | 5 | XCG of both cells | MIM 23 by 23 | 1 | A B | 52.5 by 29.8 |
| left | 6 | XMF of both cells | 7 fingers of 20/0.7 | 4 | A B B A A B B A | 85.3 by 29.5 |
| left | 7 | XMS of both cells | 2 fingers of 20/3 | 5 | A B B A A B B A A B | 84.7 by 24.3 |
| right | 1 | XMN, part 3 of 4 | as left row 1 | 1 | A B | 66.5 by 28.3 |
| right | 2 | XMN, part 4 of 4 | as left row 1 | 1 | B A | 66.5 by 28.3 |
| right | 3 | XMB of both cells | 2 fingers of 25/0.5 | 5 | A B B A A B B A A B | 29.7 by 30.5 |
| right | 4 | XMH of both cells | 1 finger of 5/0.5 | 1 | A B | 8.3 by 9.3 |
| right | 5 | cascodes XMLP2, XMPD2, XRLN2, XRPD2, then copies XMLP1, XMPD1, XRLN1, XRPD1 | 1 finger of 20/0.5, 2 fingers of 20/0.5 | 5, 5 | A B C D D C B A, repeated | 88.0 by 26.7 |
| right | 6 | PMOS mirrors XQMD1, XQMC1, XQRD1, XQRC1 | 6 fingers of 10/0.35 | 4 | A B C D D C B A, twice | 80.4 by 15.6 |
| right | 7 | drain shields XMD of both cells | 5 fingers of 20/0.5 | 2 | A B B A | 24.3 by 24.3 |
| right | 8 | the replica's input resistor XRR, copy degeneration XRSLP, XRSPD, XRSLN, XRSRP, mirror degeneration XRMD, XRMC, XRRD, XRRC, then XRB1 and XRB2 of both cells | res_high_po 2.85 by 7.5, then 5.73 by 10.29, 13.31 and 17.44 | 1 | A, A B C D, A B C D, A B B A | 90.8 by 42.9 |

The composite's four rows open both stacks at the same heights. Since the left rows are mirrored, its lower level reads B A | A B across the channel and its upper level A B | B A, so the main and replica XMN have one centroid, on the channel's axis. XMP is folded over two rows of the left stack, and the other groups keep one row each, since they fit the stack's width of about 85 um. The copies share a row with their cascodes, cascodes nearest the channel, so that the tracks of LP, LN and the diode nodes stop at the cascodes. The four resistor groups share one row whose height is set by the longest resistor. XRR stands nearest the channel, so that the dummy at that end takes its size, 2.85 by 7.5 um, and the row grows by 0.6 um only.

The rows are ordered for short trunks: XMP stands above the composite (S), beside XMB and XMH across the channel (B), and below XCG, XMF and XMS (G and INL); the cascodes stand next to the PMOS mirrors (LP and LN). The XMD row stands level with the XMF row across the channel, so that the trunks of each cell's D are 1 to 2 um long. The resistor row stands above it, and XRR's REFS end takes the row's lower tracks, level with the XMF row's gate tracks, so that the REFS trunk is as short as the IN trunk. A trial that put the XMD row above the resistor row kept the resistor trunks 26 um shorter but made the D trunks 44 um long, for the same area, and was dropped.

## Wells

The NMOS rows on VSS, the XMD row among them, and the resistor row sit in a p-tap ring, and the PMOS rows in an n-well with an n-tap ring on VDD. XMF (body at INL) and XMN (body at S) need isolated p-wells, so the XMF row and each XMN row sit in one deep n-well whose ring goes to VDD. Inside it, every run of units on one body gets its own p-well pocket with a p-tap ring on that body net, and n-well strips part the pockets. Each XMN row therefore has two pockets and the XMF row five (A, B B, A A, B B, A). Rows with a deep n-well stand 5.6 um apart, and 4.2 um from other rows; other rows stand 1 um apart.

## Wiring

Each row carries its own metal2 tracks, one for each net: the sources and drains over the diffusion, reached by via1 on each contact column, and the gates above the units, reached by a metal1 stub from each unit's gate strap. Resistor ends reach tracks above and below their row, and the MIM plates leave on metal4 and drop to metal3 2 um below the cap. A track runs from the channel side of its row to its last via, not across the whole row.

Every net that has more than one track, and every port, gets a vertical metal3 trunk 0.6 um wide in the channel, on lanes 1.2 um apart. Trunks whose spans stand at least 3 um apart share a lane; a trunk of the left stack alone takes the leftmost free lane, one of the right stack alone the rightmost, and one of both stacks a lane in the middle. The packing needs 17 lanes, the most trunks that cross one height with their 3 um of clearance. Left rows reach their lanes by metal2 stubs. Right rows step up to metal4 at the channel's right edge (via2 and via3 beside each other on a metal3 pad) and cross the channel over the trunks, because metal2 stubs from both sides cannot share the channel: two nets with stubs on both sides, such as VDD and VSS, would each need the other's lane nearer its own stack wherever their stubs stand at one height on opposite sides. Where a left and a right stub of one net meet at one lane and height, as on the composite's rows, Magic writes the via2 and via3 stacked, and both DRC decks accept it. The ports are labelled on their trunks.

## Results

`signoff run signoff/core.toml` at commit 74ec847 ends in SIGNOFF PASS, with these results.

| check | result |
|---|---|
| drc | no violation in Magic's full rules and the kit's KLayout deck (density and antenna rules not run) |
| lvs | 43 devices and 14 ports match |
| pex | 6134 fF of wiring capacitance, no resistance (parasitics "c") |
| area | 44407 um2 (199.5 by 222.6 um), 3.0% more than the 43111 um2 (198.9 by 216.7 um) before the shields, against 95520 um2 for the single stack |
| fault core_gate_strap | caught by lvs: NB has two NMOS gates more in the layout and NC two fewer |

The ports are labelled on their trunks in the channel, in the schematic's order.

| port | nets in the layout |
|---|---|
| VDD | drains of XMN and XMD, sources of XMI, PMOS bodies, mirror degeneration, n-well and deep n-well rings |
| VSS | p-tap rings, sinks, degeneration, dummies, XCG's bottom plates |
| IN | gates of the main cell's XMF |
| REF | far end of XRR |
| VB | gates of XMN |
| NB | gates of XMS |
| NC | gates of XMH and of the cascodes |
| PB | gates of XMI |
| LP, LN | drains of the cascodes and of the PMOS mirrors |
| GM | the main cell's G: XCG, XMI, XMB and the main copies |
| HM | drain of the main cell's XMH, joined to GM at the level above |
| VDDF | gates of XMD |

Four inner nets are labelled the same way on their trunks, without being made ports, under the names that sb_core gives them in its schematic, so that a bench probes them alike on the schematic and on the extracted core.

| label | net in the layout |
|---|---|
| main_sb, replica_sb | each cell's SB: sources of XMB and the tops of its two bottom resistors |
| main_inl, replica_inl | each cell's INL: source and body of XMF, drain of XMS, gates of XMP |

The wiring capacitance of the main nets, summed over the capacitors on each net in the run's build/signoff/core/netlists/sb_core.spice, is below. The column before the shields is the script of commit 5fc8acf extracted with `signoff extract signoff/core.toml sb_core` against the schematic of commit 3b42701, and the single stack's column is the earlier layout's, from the same command. The replica cell's nets are within 6% of the main cell's, except REFS, which carries 12% more than IN.

| net | with the shields (fF) | before the shields (fF) | single stack (fF) |
|---|---|---|---|
| LP | 111 | 111 | 138 |
| LN | 115 | 115 | 140 |
| GM | 179 | 179 | 226 |
| replica g | 188 | 188 | 235 |
| main b | 304 | 304 | 339 |
| main inl | 394 | 391 | 413 |
| main s | 895 | 895 | 879 |
| IN | 75 | 73 | |
| REFS (REF before) | 84 | 74 | |
| main d | 133 | | |
| replica d | 131 | | |

About 63 fF of LP lies between the drain columns of XQRC1 and XMLP2 and their own source columns and gates, and about 61 fF of LN likewise in XQMC1 and XRLN2; the schematic's estimate of 20 fF holds only the rest. S includes the pockets' well capacitance to the deep n-well: eight pockets now against five, which outweighs the shorter trunk.

REFS carries 9 fF more than IN, almost all of it to VSS, where REFS crosses the channel on metal4 and runs about 6 um in the resistor row. To VDD, IN carries 0.85 fF and REFS 1.18 fF, and to VDDF 0 and 0.004 fF. The IN trunk stands four lanes from the VDD trunk, and the short VDDF trunk stands 6 um below it. Of each cell's D, 61 fF lies to its INL and 27 fF to its input, both in the XMF row. The main INL gained 3 fF, because the drain track beside it in the XMF row is now D instead of VDD.

The core's row, core_gm, is the differential transconductance d(I(LP) - I(LN))/dV(IN) at IN = REF with LP and LN held at 0.9 V, from benches/core/transconductance.sp, whose bias lines are diodes and a 1/40 copy of one cell's follower and composite made in the bench. The extracted column is from the run above, the schematic column from `signoff sim signoff/core.toml core --corner tt,ss_cold,ff_cold,fs_hot,sf_cold --schematic` at the same commit. The bench takes operating points only, so wiring capacitance cannot move it, and the two columns differ by the drawn devices alone. The limits of 2.0 to 2.95 mS were set 10% outside the schematic before the shields; the schematic now gives 2.54 to 2.87 mS, so the upper limit stands 3 to 4% above ff_cold and sf_cold.

| corner | schematic (mS) | extracted (mS) |
|---|---|---|
| tt | 2.722 | 2.722 |
| ss_cold | 2.836 | 2.816 |
| ff_cold | 2.844 | 2.863 |
| fs_hot | 2.536 | 2.556 |
| sf_cold | 2.866 | 2.838 |

With this core extracted, `signoff sim signoff/speedbalun.toml ac --corner tt` at the same commit gives 6.99 dB of gain and 1.22 degrees of phase error, and `signoff sim signoff/speedbalun.toml ripple --corner tt,ff_cold` gives the ripple below. The columns without wiring are the same run's decks rerun with ngspice after every wiring capacitor was taken out of cells.spice. They stand for the schematic, since the ripple bench then probed nets by their extracted names and did not run on the schematic.

| row | unit | limit | tt | ff_cold | tt, no wiring | ff_cold, no wiring |
|---|---|---|---|---|---|---|
| ripple_1mhz_db | dB | at most -60 | -94.4 | -86.8 | -124.5 | -90.1 |
| ripple_20mhz_db | dB | at most -40 | -61.9 | -57.1 | -92.0 | -57.8 |

At tt the wiring's differences between the two cells set the ripple. The same decks with each wiring capacitor averaged with its mirror in the other cell give -115.2 and -90.4 dB at tt. Averaged alone, the copies' nodes give -72.6 dB at 20 MHz, LP and LN -65.5 dB and INL -65.8 dB, while IN and REFS alone give -58.4 dB: the input side's small asymmetry offsets part of the rest instead of adding to it. At ff_cold the schematic's own imbalance sets the ripple.

## LVS sizes

Magic extracts every finger as a device of its own, with w equal to the finger width and nf absent. signoff merges the parallel fingers and compares total W and L, which must agree within 1%, and it does not compare the finger count: a trial that drew the PMOS mirrors with half as many fingers of twice the width still matched. The script therefore draws fingers of w/nf from the table, so that the layout keeps the schematic's finger count as well as its total width. A trial that changed XMP, the copies, their degeneration and XCG in both the schematic and the table alone gave a clean DRC and a match.

## Failures on the way

- capm.11 failed 202 times on the first DRC run of the single stack. The two MIM caps stood 0.6 um apart, and each cap's metal3 plate was unrelated metal3 within 1.34 um of the other's capm. The caps now stand 1.6 um apart.
- The first layout split each degeneration resistor into two series halves, for common-centroid order, and the extracted core gave 3% more transconductance than the schematic. Each res_high_po instance in the kit's model carries its own head resistance and an end correction of its length, so two halves of a 4.5 um resistor are about 22% higher than one. LVS cannot see this, since resistor bodies are not compared. The resistors are now whole, and their order is interleaved only. They can be split again once the schematic splits them the same way.
- The bench lost its vectors after the second operating point, because each op starts a new plot. The values that carry over are now kept in shell variables.
- Magic exits with status 0 after an error in the script, so `make layout` also tests that build/layout/sb_core.mag was written, and the script empties build/layout before any check.
- The first fold drew XMN in units of 10 fingers, four rows of A B B A and B A A B, all in the left stack. Each row then held three pockets, twelve in all, and S rose to 946 fF. Units of 20 fingers, one per cell in each row and two rows in each stack, need two pockets a row and brought S to 895 fF.
- The first lane packing kept the trunks of the left stack, of both stacks and of the right stack in lanes of their own and needed 25 lanes, a channel 42 um wide. Sharing the lanes, with only the choice among free lanes left to the side, needs 17.
- A trial that put the resistor row below the copies, for shorter degeneration trunks, raised the lane count to 19, and was dropped.
- The script failed with "can't use non-numeric string as operand", because the loop over the trunks reused the name of the trunk width. The width is now trunk_width.
- A ripple run started at the same moment as an ac run stopped with "sb_core can't be extracted: the port VDDF has no label on a drawn shape of the top cell", although the layout held the label. The same run alone, and two later pairs of runs started together, extracted the core. The cause was not found, and every figure here is from a run that extracted it.

## Open

Only the MOS units are in common-centroid order. The resistors, XMH and the caps have one unit per device and are interdigitated only. The right stack now stands 6.4 um taller than the left, by the XMD row and the resistor row's two input tracks. XCG could stand over another row, since the rows use no metal3 and its bottom plate is on VSS, and the two XMN rows of each stack could share one deep n-well; neither has been tried. LP and LN still carry about 50 fF of wiring each beyond the devices' own columns and gates. The main INL carries 159 fF to VDD against the replica's 134 fF, most likely through its third pocket in the XMF row (A, B B, A A, B B, A), and with the copies, LP and LN it is one of the asymmetries that set the ripple at tt.

Power-down gave the core a fourteenth port, VDDM: the four source resistors of the PMOS mirrors now end on it rather than on VDD, so that sb_bias's header can cut the mirrors off. The script changed only in that net name and the port list; its trunk joins the other ports in the channel. The figures above are from `signoff run signoff/core.toml` on the design of commit 201854c.
