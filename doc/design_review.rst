Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second set of cases was read against the plan later. Each finding below is stated in the project's own terms, with the run that covers it now or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A PMOS diode above the composite leaves the composite NMOS with 20 to 50 mV of drain voltage at ss_cold, so the cell runs at 60 % of its current.
     - Blocks the design
     - The composite NMOS drain goes to VDD and every copy comes from the bottom node. VB comes from a loop around a replica stack whose output reaches within 0.15 V of VDD.
     - vb_headroom and composite_headroom rows at every corner, sf_cold included; crossings run once outside CI (doc/notes/crossings.md).
   * - The signal reaches LP through one NMOS stage and LN through an NMOS and a PMOS stage, so the two outputs differ in delay.
     - Misses phase_error
     - The PMOS mirror is short and degenerated, with no cascode. No matched delay was needed in the one-stage path.
     - phase_error row at every corner (0.89 to 1.89 degrees with the drawn core) and at the crossings.
   * - Mirrors sized for speed miss the offset sigma, and mirrors sized for matching are slow.
     - Misses offset_sigma
     - The NMOS and PMOS mirrors are degenerated with res_high_po 5.73 um wide, and the matched devices were enlarged where a share run put the variance (doc/notes/offset-sigma.md).
     - offset_sigma row (2.73 mV over 30 samples at tt with the drawn core extracted, 2.68 mV on the schematic), bandwidth and phase_error rows.
   * - A single NMOS output follower holds LP and LN near 1.45 V at ss_cold and starves the PMOS copies.
     - Degrades margin
     - Each buffer is a standard-threshold NMOS follower and an LVT NMOS diode back up, so LP sits 0.11 to 0.14 V above the outputs at every corner.
     - copy_headroom and buffer_headroom rows, imbalance stretch row.
   * - A beta multiplier in its zero-current state makes every row read a harmless value.
     - Reports a miss as met
     - Every bench prints its figures only when the bias current, the main cell's current and the output common mode lie in their windows.
     - Every row; the planted start-up fault is pending.
   * - The noise split does not close at ff_hot with 100 uA cells.
     - Misses noise
     - Cells at 200 uA with a PTAT bias, wide followers and sinks, and degenerated NMOS mirrors (9.3 to 10.5 nV/rtHz).
     - noise row at every corner; model_noise is pending with the model.
   * - The gain chain left out the input follower and assumed strong inversion, so the gain falls to 4.1 dB at ss_cold.
     - Misses gain
     - The composite runs near weak inversion with a PTAT bias from a res_high_po beta multiplier, and the loads are res_high_po, so gm R_L stays nearly constant.
     - gain and function rows at every corner; the passives crossings in doc/notes/crossings.md.
   * - A diode-connected reference composite sees other drain voltages than the cell, so the cell runs 13 to 28 % below its reference.
     - Degrades gain and noise
     - VB comes from a quarter-scale replica of the whole stack at REF, held at the cell's drain voltages.
     - cell_ua printed by every bench, gain row, vb_loop_phase_margin row.
   * - A common-mode signal current into VCMX turns into phase error through its reactance.
     - Degrades phase_error
     - A super source follower drives VCMX (about 90 Ohm at 20 MHz), and the outer common-mode loop was slowed to about 1 MHz so that it adds no quadrature common mode at 20 MHz.
     - phase_error row and the imbalance stretch row at every corner; the load bench prints the impedance.
   * - Composites wide enough for 1 mS load the shifted input.
     - Degrades bandwidth
     - The composite is 1600/1 and 1200/0.35 behind a 560/0.7 follower at 200 uA. The whole circuit keeps 87 MHz or more with the drawn core extracted, set mostly by the damped flipped-follower loop and the buffers.
     - bandwidth row at every corner.
   * - The start-up row and the alive check watched the beta multiplier alone, so a VB loop that recovers late, or a dead cell, still passed.
     - Reports a miss as met
     - The startup bench times both the bias current and the main cell's current until each stays within 10 % of its settled value, and every alive check holds the main cell's current in a window. The benches read that current from the drop across the cell's bottom resistors, which the extracted core keeps as a net, against a copy of the resistors at a known current in the harness. The window is 130 to 460 uA, the composite's 100 to 400 uA plus the flipped follower's source.
     - startup row at every corner; every row's alive check.
   * - At fs, 85 C, 1.62 V the load nodes sat at 1.28 V, the PMOS copies ran in triode (copy margin -240 mV) and the gain fell to 2.99 dB, because the old buffer's PMOS follower lost most of its source-gate voltage there.
     - Misses gain
     - fs_hot and sf_cold are locked corners. The buffer's level path now holds only NMOS devices, so LP sits 0.91 to 0.94 V at all five corners (doc/notes/load-level-plan.md), and the PMOS copies are 240 um wide.
     - gain, function, copy_headroom and composite_headroom rows at fs_hot and sf_cold; crossings in doc/notes/crossings.md.
   * - The offset sigma missed after two attempts (6.03 mV over 30 samples), with mirror ratio errors and the res_high_po heads carrying most of the variance.
     - Misses offset_sigma
     - Third attempt against a 3.2 mV budget with measured group shares: wide degeneration resistors, larger composite PMOS, mirrors and copies, and a degenerated buffer source (doc/notes/offset-sigma.md).
     - offset_sigma row, 2.73 mV over 30 samples; 200-sample runs recorded in the note.
   * - The crossings had run the skew processes at 27 C and 1.8 V only, so the fs 85 C 1.62 V failure was reported as a pass.
     - Reports a miss as met
     - Every process at both temperature ends, both supply ends and both passive corners, 40 crossings, with the headroom, ac and noise benches.
     - doc/notes/crossings.md, second run.
   * - The flipped-follower margin was estimated from the overshoot of a step, assuming a two-pole loop.
     - Reports an estimate as a margin
     - The main cell's flipped follower drives G through a port of its own (HM), joined at the top level, and the flipped bench opens it there with Middlebrook's double injection.
     - flipped_loop_phase_margin row, 59 to 63 degrees.
   * - The composite is exponential near weak inversion, so the gain at IN = REF +- 50 mV moves from 9.7 to 3.8 dB and the THD at 0.5 Vpp is near -19 dBc.
     - Degrades a stretch row
     - None in this cut. The datasheet states the window of IN - REF over which the gain row holds (-12.2 to +7.1 mV over all five corners with the bias held against the supply), and a linear mode is later work.
     - thd stretch row (listed in signoff/pending); window bench, run by `make curves` and tabulated in the datasheet's Input window section.

Review of the changed buffer
----------------------------

The buffer change was reviewed by one reviewer who had only the specification and the changed plan, and who simulated the buffer alone at the five corners with bench-made bias lines.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The buffer's output source (120/1 from PB, 0.99 mV threshold sigma) moves OUT by about 1.1 mV per mV of its threshold through the buffer's full output impedance, so the two buffers add 1.7 to 2.0 mV rms to the offset.
     - Degrades offset_sigma
     - The source is degenerated by about 0.2 V with a 1.6 kOhm res_high_po, and fed from a new line PO, a degenerated reference at a twelfth of its current in sb_bias. The offset sigma fell from 3.43 to 2.68 mV, and the start-up from 1.73 to 1.30 us at sf_cold because PB lost the sources' gates.
     - offset_sigma and startup rows.
   * - The buffer alone reaches 128 to 162 MHz, not the 290 MHz the plan claimed, because of a second pole at MID (1/gm1 against the follower's gate, the p-well and the sink).
     - Degrades bandwidth margin
     - None. The whole circuit keeps 87.5 MHz at ss_cold with the drawn core extracted against the 50 MHz limit, below the plan's 100 MHz target.
     - bandwidth and phase_error rows; extracted figures in the README.
   * - The two buffers draw 2 x 205 uA at tt, so the supply current is 2.78 mA against a 2.4 mA target.
     - Degrades supply margin
     - None. The row's limit is 3 mA; more current in the buffers to raise their pole is not taken for that reason.
     - supply_current row.
   * - Each buffer adds about 7.9 nV/rtHz at its output (sink, source, follower and diode), 5.6 nV/rtHz at the input for the pair at ff_hot, which the plan's noise split left out.
     - Degrades noise margin
     - The degenerated source lowers it. The whole circuit gives 9.3 to 10.5 nV/rtHz against 15.
     - noise row at every corner.

Review of the drawn converter
-----------------------------

The converter with its core drawn was read as at a design review, and its benches were run at crossings outside the locked corners. Findings 16 to 19 below come from those runs, findings 20 to 24 from one reviewer who had only the specification, the plan for the fixes and the modes, and the netlists. Findings 20 to 23 concern power-down and auto-reference, which are not built yet; they are covered by the work on the modes and stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16. The gain follows the supply: 8.30 dB at ff, -20 C, 1.98 V, high passives, because the cell current rose by 18 % from 1.62 to 1.98 V.
     - Misses gain
     - ff_cold and fs_hot at 1.98 V are locked corners. Every PMOS copy of PB in sb_bias is cascoded, XM2 is cascoded, and the VB source's reference has its drain held at VB (doc/notes/bias-supply.md). The cell current moves by 0.75 to 3.9 % over the supply at every crossing.
     - gain row at ff_cold and fs_hot; cell_current_supply row at every locked corner; the forty crossings (gain 5.00 to 6.86 dB, doc/notes/crossings.md).
   * - 17. The buffer's midpoint sink runs out of room at fs, -20 C, 1.98 V, low passives (67.8 mV).
     - Degrades margin
     - The midpoint was resized: a wider follower and diode at lower current, and a longer sink (doc/notes/buffer-midpoint.md).
     - buffer_headroom row at every locked corner; 128 mV or more at every crossing.
   * - 18. Supply ripple reaches the differential output through the input follower's drain, -25.4 dB at 20 MHz at tt.
     - Degrades margin
     - The drains of both input followers and of the bias replica's follower are shielded by cascodes whose gates sit on VDDF, a line filtered from VDD. The next path was the mismatch of source impedance between IN (1 kOhm) and REF; the replica's input now takes REF through about 1 kOhm (XRR).
     - supply_ripple_1mhz and supply_ripple_20mhz rows at every locked corner; -83.7 and -53.5 dB or better at every crossing.
   * - 19. Two instances named XRB in sb_bias.
     - Breaks a netlist compare
     - The beta multiplier's resistor is XRM.
     - sb_bias netlist.
   * - 20. Power-down leaves LP, LN and VCMX floating.
     - Misses the power-down current
     - XSV in sb_load pulls VCMX to VSS with PD high. The current is judged from an operating point and after 1 ms of power-down (doc/notes/power-down.md).
     - power_down_current and power_down_current_end rows at every corner; the planted fault with XSV's gate on VSS reads 51.7 uA at fs_hot and is caught.
   * - 21. Leaving power-down in auto-reference knocks REF out of the input window.
     - Misses the wake time
     - With REF undriven the wake budget is the low-pass's settling, 100 us. Power-up with REF undriven is worse: REF ends 100 to 126 mV above IN and takes 45 to 70 us to return, so every row read just after power-up misses (doc/notes/auto-reference.md).
     - wake row of signoff/autoref.toml; the rows read after power-up are listed in signoff/pending with one recorded attempt.
   * - 22. With REF undriven, the bias replica's follower couples the supply into REF.
     - Misses the ripple budget
     - The bias follower's drain is shielded. The replica cell and the bias follower still put about 170 nA per volt of ripple into REF, which the 16 pF turns into about 1.6 mV at 1 MHz.
     - supply_ripple rows of signoff/autoref.toml: 20 MHz holds, 1 MHz misses (-50.8 to -46.6 dB) and is listed in signoff/pending.
   * - 23. The VB source cannot take a cascode, and a longer one slows power-down exit.
     - Closes one route to the supply budget
     - The source stays single. The auto-reference range of IN is 0.88 to 0.92 V.
     - cell_current_supply and vb_headroom rows; signoff/autoref_margins.toml at 0.88, 0.90 and 0.92 V (VB headroom 154 mV at sf_cold, composite margin 107 mV at fs_hot).
   * - 24. Holding the current against the supply does not mend the midpoint at low supply.
     - Degrades margin
     - The midpoint was resized, as for finding 17.
     - buffer_headroom row; 135 mV at fs, -20 C, 1.62 V, low passives.

Review of the shields and the replica's input resistor
------------------------------------------------------

The change to the core and the bias for supply ripple was reviewed by one reviewer who had only the specification and the changed plan, and who ran failing cases at the corners with the core schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Mismatch moves the 1 MHz ripple: the two cells' offsets follow the supply through the cell current, and 20 of 40 seeds at tt read above -60 dB (worst -50.4 dB).
     - Misses the ripple budget under mismatch
     - The cell current now follows the supply by under 4 %. The ripple rows are judged at the nominal corners, as the specification states them.
     - A 30-sample run at tt with the drawn core, recorded in signoff/pending with its figures.
   * - With REF on the auto-reference capacitor, the replica sees about 10.9 kOhm against the 1 kOhm at IN, and the 1 MHz ripple reads -50 to -52 dB.
     - Misses the ripple budget in auto-reference
     - The auto-reference work.
     - Listed in signoff/pending.
   * - The auto-reference low-pass makes the start-up and the wake tens of microseconds.
     - Misses the wake time in auto-reference
     - The auto-reference work.
     - Listed in signoff/pending.
   * - The ripple depends on the source impedance at IN: 2 kOhm gives -39.9 dB at 20 MHz at tt, 500 Ohm -43.4 to -49.6 dB. VB, NC and S carry the ripple in common mode at -13 to -17 dB.
     - Degrades margin for other sources
     - None; the replica's resistor matches the specification's 1 kOhm source. The datasheet states the dependence.
     - Datasheet, Supply ripple.
   * - Figures of the plan corrected: XRR 837 to 1168 Ohm over the corners, the VDDF filter about 220 kOhm (183 to 259) with its corner near 100 kHz (76 to 135), VDDF carrying -34.5 to -36.8 dB of the ripple at 20 MHz through XMD's gate capacitance, VDD - VB at sf_cold 177 mV.
     - Reports an estimate
     - The comments in ip/ and the datasheet use the corrected figures.
     - sb_bias and sb_core netlists.

Review of the centring and matching
-----------------------------------

Findings 25 to 28 come from a review of the supply-held converter that ran its benches over mismatch at the locked corners, at held-out points and with supply steps. Findings 29 to 33 come from a review of the centring plan that worked by reading, with closed-form sums from the kit's model cards. The bias chosen from that plan, VB from a constant-transconductance loop of composite replicas, was then given with the specification alone to one reviewer, who worked failing cases with small ngspice decks on the kit's models (findings 34 to 38). The loop as built and its attempts are in doc/notes/bias-centring.md.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25. The gain does not hold over mismatch: 30 samples at sf_cold gave 2.62 to 8.28 dB, because the bias mirrors ran in weak inversion at small area and about eight mirror stages lay between the multiplier and the cells (cell current sigma 14.3 %).
     - Misses gain for a quarter to a third of parts
     - VB comes from a loop around composite replicas with no mirror between it and the cells. The cell current's sigma is 2.0 % at tt and 2.1 % at sf_cold over 30 samples (2.33 % over 200 at sf_cold), and the gain's three-sigma range is 4.84 to 7.41 dB over the five corners.
     - gain_mismatch rows (3sigma of 30 samples at every locked corner) and cell_current_mismatch rows (tt and sf_cold); 200-sample runs of `make mismatch`, recorded in doc/notes/bias-centring.md.
   * - 26. The offset sigma lost its margin: 3.51 mV over the row's 30 samples.
     - Degrades margin
     - A per-group run on the schematic put the variance in the composites, the input followers, the PMOS mirrors, the buffers and the NMOS copies, none of which changed. The extracted core's 30 samples read higher than the schematic's (2.73 mV) and than 200 samples, so the rise was mostly the draw. A four-times larger buffer sink cut the variance by 5 % and added 0.45 degrees of phase error, and was not kept (doc/notes/offset-sigma.md).
     - offset_sigma row (2.46 mV over its 30 samples with the new bias); 3.04 mV over 200 samples of seed 7 (`make mismatch`, doc/notes/offset-sigma.md).
   * - 27. The ac bench probed v(xdut.xcore.xmain_sb), a net of the extracted core alone.
     - Breaks the schematic-to-extracted comparison
     - sb_gm brings out SB and INL, sb_core names them main_sb and main_inl, and the layout labels them in the top cell (doc/notes/bench-probe-names.md).
     - Every bench of signoff/speedbalun.toml run once with --schematic and once extracted at tt, on the design of commit 2734000, before the bias change; the extracted figures matched the earlier ones but for a rounding of 2 nV in the systematic offset (doc/notes/bench-probe-names.md). Not repeated on the new bias.
   * - 28. The output common mode follows the supply: 38 to 40 mV after a 50 mV step, -5 to -8.5 dB at 1 MHz.
     - Loads the filter's common-mode rejection
     - None in this block; the figures are for the datasheet.
     - Not covered yet: the datasheet's supply section will state both figures with the drawn blocks.
   * - 29. The budget had no line for the gain's rise with the supply.
     - The nominal budget cannot be met
     - Row gain_supply at every locked corner. The rise turned out to come mostly from the cell current (4.2 % at sf_cold) and the core's uncascoded PMOS copies, whose output conductance falls with VDD, not from the slope factor (the composite's gm over its current moves 1.2 %).
     - gain_supply row: 0.10 to 0.20 dB at four corners, 0.73 dB at fs_hot, listed in signoff/pending.
   * - 30. A multiplier of composites with the resistor between the joined sources leaves the PMOS slope factor in gm R.
     - Leaves 0.2 to 0.5 dB of the window
     - The resistor lifts the wide composite's PMOS gate. The split form was tried for the drain room and lost 20 % of current and the supply slope (doc/notes/bias-centring.md, attempt 2).
     - Nominal gain 5.62 to 6.39 dB at the five corners (ac bench), 5.62 to 7.23 dB at the forty crossings.
   * - 31. A transconductance loop against a resistor is limited by its own offset.
     - Uses most of the mismatch budget
     - Not taken; the multiplier of composites was built.
     - cell_current_mismatch rows.
   * - 32. One percent a stage cannot give 3 % of cell current over eight stages.
     - Misses the cell current row
     - The chain is the replica against the cells, with no mirror.
     - cell_current_mismatch rows.
   * - 33. Thirty samples cannot certify a budget with 0.12 dB of slack.
     - A compliant design can fail CI by the seed
     - The three-sigma rows have 0.09 dB of room at fs_hot (7.41 dB over the rows' 30 samples, 7.29 dB over 200); the 200-sample runs are recorded.
     - gain_mismatch rows; `make mismatch`.
   * - 34. With K = 4 the unit composite's drain sits at Z + I1 R1, about 0.10 V from triode at fs_hot, so gm R1 falls short of ln K there and the gain rises 0.90 dB from 1.62 to 1.98 V at fs, 85 C.
     - Misses the supply row
     - K = 3 leaves 0.12 V. Three attempts to hold the unit's drain at the cells' bottom level each lost another row (doc/notes/bias-centring.md).
     - gain_supply and cell_current_supply rows at fs_hot, listed in signoff/pending with 0.73 dB and 11.7 %.
   * - 35. A Z follower with a fixed drain voltage does not follow the cells' input followers, whose drains move with VDD (about 12 mV/V of VGS).
     - Misses the supply row
     - Z's follower has the cells' drain shield from VDDF, so Z stays within 3 mV of INL.
     - gain_supply row at tt, ss_cold, ff_cold and sf_cold.
   * - 36. The cells carry K times the unit's current only while the unit's drain sits at the cells' bottom level B; about 0.8 % of current for each 10 mV.
     - Misses the nominal gain budget
     - Not mended: the unit's drain sits at Z + I1 R1. R1 is set so that the five nominal gains fit 5.6 to 6.4 dB; see finding 34.
     - Nominal gain at the five corners (ac bench); cell current over the supply.
   * - 37. The unit at 300/0.35 has 1.06 mV of threshold sigma, and the loop amplifies it.
     - Degrades margin
     - A per-group run put 78 % of the cell current's variance in the four multiplier composites, so they were doubled to half a cell (2.84 mA at tt, against 2.76).
     - cell_current_mismatch rows (2.0 and 2.1 % against 2.5 %); 2.33 % over 200 samples at sf_cold.
   * - 38. A one-stage amplifier cannot reach VB at sf_cold from inputs at 0.5 to 0.6 V.
     - Degrades margin
     - The amplifier's output is a current mirror whose PMOS side reaches within about 0.17 V of VDD, so VB reaches 1.45 V at sf_cold; VDD - VB is 171 mV there.
     - vb_headroom row (171 mV at sf_cold); vb_loop_phase_margin row (63.2 to 70.3 degrees, 59.8 at the crossings).

Review of the modes as built
----------------------------

The power-down and auto-reference plan as changed in building was given with the specification alone to one reviewer, who worked failing cases with small ngspice decks on the kit's models (findings 39 to 44). The changes were a high-threshold header between VDD and the core's PMOS mirrors, which an LVT PMOS of 0.35 um needs at fs, 85 C, where it leaks about 0.44 uA/um with VGS = 0, and pull-downs on both cells' flipped-follower gates, taken out again after this review.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39. Waking with REF discharged, as after a power-down during which the mixer let IN go, takes 121 to 156 us at four corners, and no RC meets both the 2 MHz phase and that settling.
     - Misses the wake with REF undriven
     - Not built: a gate across sb_ref's resistor, closed in power-down and during start-up. One attempt is recorded in doc/notes/auto-reference.md.
     - Listed in signoff/pending (reference_discharged).
   * - 40. The header's gate is the pin: a standard-threshold 600/0.15 header passes 9.7 uA at fs_hot with PD driven to 1.8 V on a 1.98 V supply.
     - Misses the power-down current
     - The header is a pfet_01v8_hvt 700/0.15, about 7 Ohm at ss_cold; the reviewer's deck gave 0.23 uA for it with PD at 1.8 V.
     - power_down_current rows with PD at VDD; once outside the rows, the power_down bench with PD's driver at 1.8 V on 1.98 V gave 2.24 uA at fs_hot (1.77 uA with PD at VDD) and 0.0064 uA at ff_cold.
   * - 41. VDDM routed out of the bias block drops about 4 mV in 5 Ohm of metal besides the header's 5.6 mV, unequally at the four mirror sources.
     - Degrades margin
     - Not built: the header belongs at the core's edge, with VDDM brought in at the mirrors' centroid, when the bias block is drawn.
     - Listed in signoff/pending (vddm_route).
   * - 42. Routing GM and GR out of the common-centroid core loads the copies' gates with 20 to 30 fF that the extraction does not see.
     - Degrades margin
     - Both pull-downs and the GR port were taken out: with the header in place they moved the power-down current by 0.11 uA and the wake by 0.04 us.
     - power_down_current rows (1.77 uA at fs_hot without them); flipped_loop_phase_margin and phase_error rows.
   * - 43. PC is left floating in power-down, and the wake depends on how long power-down lasted.
     - Reports nothing
     - PC is not pulled: held at VSS, its diode line would draw about 20 uA through its resistor. The wake row starts from the operating point with PD high, the longest power-down.
     - power_down_wake row; doc/notes/power-down.md gives the wake after 10 us to 20 ms of power-down (1.02 to 1.22 us at sf_cold).
   * - 44. The PD pin has no default: left at mid-rail, every switch is half on and the converter draws about 1 mA.
     - Reports nothing
     - Not mended: PD is a CMOS input that must be driven, as the datasheet says.
     - Datasheet, Modes.

Faults found in the built design
--------------------------------

These faults were found by running the built circuit, not by a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 45. The Z follower's loop in sb_bias, compensated by about 0.8 pF alone at ZF, crossed at 130 to 176 MHz with 10 to 24 degrees.
     - Misses a loop margin
     - About 3.2 pF behind a short res_high_po puts a zero at the crossover, and a low-pass at XZF's gate keeps the slower loop's ripple off an undriven REF (doc/notes/z-loop-compensation.md).
     - z_loop_phase_margin row (zloop bench) at every corner; supply_ripple_20mhz in signoff/autoref.toml.
   * - 46. The VB start-up's release comparator, of minimum-area devices, let go near three quarters of the settled current, so some samples at ss_cold kept injecting into VB and a few oscillated.
     - Misses start-up over mismatch
     - Drawn of whole unit fingers at 4 to 16 times the area, same threshold; the benches start REF at IN, where the solver had stopped short with REF open (doc/notes/startup-release.md).
     - startup_release_gate and startup_release_swing rows, 60 samples at ss_cold and sf_cold.
