.subckt sb_ref IN REF VSS

* low-pass from IN, about 1 Mohm and 16 pF, a corner near 10 khz
* an undriven REF follows IN's dc level; a driven one only loads IN with the resistor
XR IN REF VSS sky130_fd_pr__res_high_po w=0.35 l=1100
XC REF VSS sky130_fd_pr__cap_mim_m3_1 w=90 l=90
.ends sb_ref
