.subckt sb_bias VDD VSS REF NB PB NC VB VBR PO VDDF

* beta multiplier
* 20/1 runs near the composite's gm/Id (about 20 per volt at tt), 4x wider for the log step
XM1 G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=51.16 ps=51.16
XM2 PB G R VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
* as wide as the loads, so the bias current follows their corner
XRM R VSS VSS sky130_fd_pr__res_high_po w=2.85 l=53.6
* 10/1 at 10 uA sets the pb density of 1 uA/um
XP1 G PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* weak long pull-up, a few hundred nA, overpowered by the pull-down once G is up
XU1 VDD VSS U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU2 U1 VSS U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU3 U2 VSS U3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU4 U3 VSS X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XUD X G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUI PB X G VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nb diode, 2 uA/um at l = 1
XP3 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN3 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* po reference for the buffer sources, a twelfth of their current and twelve times their degeneration
XNPO PO NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPO PO PO SPO VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPO VDD SPO VSS sky130_fd_pr__res_high_po w=2.85 l=167

* nc stack, cascode at 2 uA/um over a res_high_po foot of about 0.42 V
* the foot drop is ptat like the mirror degeneration it must clear
XP4 NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XN4 NC NC NX VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
XN5 NX VSS VSS sky130_fd_pr__res_high_po w=0.69 l=23

* quarter-scale replica of one sb_gm stack at ref, same densities and drain voltages
XRF RD REF RL RL sky130_fd_pr__nfet_01v8_lvt w=140 l=0.7 nf=7 ad=40.6 as=40.6 pd=284 ps=284
XRD VDD VDDF RD VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=102 ps=102
XRS RL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=3 nf=3 ad=14.5 as=14.5 pd=102 ps=102
* gate on its own port so a bench can break the loop there
XRN VDD VBR RS RS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=812 ps=812
XRP RB RL RS VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=15 ad=87 as=87 pd=609 ps=609
XRB RB RG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=62.5 l=0.5 nf=2 ad=18.1 as=18.1 pd=126 ps=126
XRH RG NC RB VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
XRI RG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.2 ps=51.2

* vb loop, one stage with vb as its high-impedance node
* the copy takes 14/62.5 of the replica's bottom current, in 7 um fingers, the narrowest that copy a wide one within 2 %
* its cascode at nc holds the copy drain at the 0.25 V of rb
XVC VK RG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
XVK VB NC VK VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2

* 10 uA reference for vb, a twin of the nb diode, cascoded to the drain voltage of nb consumers
XN7 NK NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN8 PV NC NK VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* deep weak inversion and long, so the 14 uA source stays saturated with 0.15 V across it
XP7 PV PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=250 l=3 nf=10 ad=72.5 as=72.5 pd=505.8 ps=505.8
XP8 VB PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=350 l=3 nf=14 ad=101.5 as=101.5 pd=708.12 ps=708.12

* filtered supply for the follower drain shields, about 200 kohm and 7 pf, a corner near 110 khz
* it carries only gate leakage, so VDDF sits at VDD in dc
XRVF VDD VDDF VSS sky130_fd_pr__res_high_po w=0.35 l=220
XCVF VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends sb_bias
