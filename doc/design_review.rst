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
     - vb_headroom and composite_headroom rows at every corner; the sf crossing is pending.
   * - The signal reaches LP through one NMOS stage and LN through an NMOS and a PMOS stage, so the two outputs differ in delay.
     - Misses phase_error
     - The PMOS mirror is short and degenerated, with no cascode, so its pole lies near 1 GHz. No matched delay was needed in the one-stage path.
     - phase_error row at every corner (0.07 to 0.52 degrees); the sf and fs crossings are pending.
   * - Mirrors sized for speed miss the offset sigma, and mirrors sized for matching are slow.
     - Misses offset_sigma
     - The NMOS and PMOS mirrors are degenerated with res_high_po and the matched devices were enlarged. The offset sigma is still 6.1 mV after two recorded attempts.
     - offset_sigma row (30 samples at tt, pending), bandwidth and phase_error rows.
   * - A single NMOS output follower holds LP and LN near 1.45 V at ss_cold and starves the PMOS copies.
     - Degrades margin
     - Each buffer is an NMOS follower and a PMOS follower in cascade, so LP sits 0.9 to 1.2 V over the corners.
     - copy_headroom and buffer_headroom rows, imbalance stretch row.
   * - A beta multiplier in its zero-current state makes every row read a harmless value.
     - Reports a miss as met
     - Every bench prints its figures only when the bias current, the main cell's current and the output common mode lie in their windows.
     - Every row; the planted start-up fault is pending.
   * - The noise split does not close at ff_hot with 100 uA cells.
     - Misses noise
     - Cells at 200 uA with a PTAT bias, wide followers and sinks, and degenerated NMOS mirrors (10.3 to 11.1 nV/rtHz).
     - noise row at every corner; model_noise is pending with the model.
   * - The gain chain left out the input follower and assumed strong inversion, so the gain falls to 4.1 dB at ss_cold.
     - Misses gain
     - The composite runs near weak inversion with a PTAT bias from a res_high_po beta multiplier, and the loads are res_high_po, so gm R_L stays nearly constant.
     - gain and function rows at every corner; the passives crossings are pending.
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
     - The composite is 800/1 and 800/0.35 behind a 280/0.7 follower at 200 uA. The whole circuit keeps 126 MHz or more, set mostly by the damped flipped-follower loop.
     - bandwidth row at every corner.
   * - The start-up row and the alive check watched the beta multiplier alone, so a VB loop that recovers late, or a dead cell, still passed.
     - Reports a miss as met
     - The startup bench times both the bias current and the main cell's composite current until each stays within 10 % of its settled value, and every alive check holds the main cell's current in a window of 100 to 400 uA.
     - startup row at every corner; every row's alive check.
