# Gain against the supply

The crossings show the gain 1.6 to 2.0 dB higher at 1.98 V than at 1.62 V at the same process, temperature and passives, so it passes 7.5 dB at eleven of the forty crossings, all at 1.98 V (8.30 dB at ff, -20 C, high passives). The locked corners put 1.98 V only at ff_hot, where it gives 7.3 dB.

The gain follows the main cell's current, which rises by 18 % from 1.62 to 1.98 V at tt (189 to 224 uA, operating points of the committed design). The beta multiplier's own current rises by 13 % (10.2 to 11.5 uA), because its PMOS mirror XP1 and its NMOS XM2 see drain voltages that move with VDD and both are 1 um long. The VB loop adds 5 %, because its source XP8 sits at VDD - VB, which also moves with VDD.

One mend was tried on a scratch copy and not taken. Cascoding XM2 from NC brought the multiplier to 9 %, and a PMOS cascode on XP1 from a dense diode to 2.6 %. The cell current still rose by 11 %, because the bias lines are copied from PB into NMOS diodes (XP3 into NB, XP4 into NC) by 1 um PMOS devices whose drains move with VDD as well. The cascodes also delayed the start-up at sf_cold to 6.4 us, since NC is zero until the bias runs. A second form with stacked diodes and a separate PB diode kept the start-up but left the same 12 % in the cell current.

A mend has to hold every copy of the bias at a fixed drain voltage, or take the copies from long devices, and it changes the densities of every bias line. That mend was made later with a start-up that reaches the cascode lines; doc/notes/bias-supply.md records it and its faults.
