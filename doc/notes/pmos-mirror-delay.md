# Delay of the cascoded PMOS mirror

The first PMOS mirrors were cascoded on both sides with 100/0.5 devices at 1 uA/um. The extra nodes put 3.8 degrees of phase error between LP and LN at 20 MHz at tt in the core bench, because only the LN path of the main cell passes through a PMOS stage.

The cascodes were removed, so sb_bias makes no PC line, and the mirror devices are small (40/0.35, later 80/0.35) with res_high_po source degeneration, so their pole lies above 1 GHz. The core bench then gave 1.7 degrees. The PMOS copy's drain is not held, so its ratio moves with LN and the NMOS and PMOS paths differ by about 5 %, which the load's common-mode loop must absorb (see load-vcmx-follower).
