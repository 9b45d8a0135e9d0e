# VB current source at low headroom

VB must sit within 0.15 V of VDD at ss_cold, so the PMOS that sources the loop's reference current into VB has almost no drain voltage. At 10/1 and 1 uA/um it left the triode edge at ss_cold and its output conductance (8.5 uS against a 50 uS loop transconductance) gave a loop gain near 5, which moved the replica current by up to 15 %.

The source is now a long pfet_01v8_lvt (350/3) in deep weak inversion with its own diode (250/3) fed by 10 uA, so it saturates within about 0.1 V. The copy is cascoded at NC, which holds its drain near the replica's bottom node. DIBL still leaves the replica current 8 % below its tt ratio to the bias current at ss_cold and 7 % above it at ff_hot.
