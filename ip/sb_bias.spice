.subckt sb_bias VDD VSS REF NB PB NC VB VBR PO VDDF

* beta multiplier
* 20/1 runs near the composite's gm/Id (about 20 per volt at tt), 4x wider for the log step
XM1 G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=51.16 ps=51.16
XM2 M2D G R VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
* as wide as the loads, so the bias current follows their corner
XRM R VSS VSS sky130_fd_pr__res_high_po w=2.85 l=44
* cascode at NM, so XM2's drain stays put whatever the supply
* four times the NM diode's width, so it conducts while the start-up holds NM low
XM2C PB NM M2D VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
* 10/1 at 10 uA sets the pb density of 1 uA/um
* every pmos copy of pb is cascoded at PC, so each sits at the reference's drain voltage whatever the supply
XP1 P1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1C G PC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 P2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2C PB PC P2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos cascode line: a diode at the cascodes' density under a res_high_po drop of about 0.2 V
* the drop is the copies' drain voltage, ptat like their saturation voltage
XRPC VDD PCR VSS sky130_fd_pr__res_high_po w=0.35 l=88
XPC PC PC PCR VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNPC PC G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nmos cascode line for XM2, a diode over a drop of about 0.3 V
XPN PN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPNC NM PC PN VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNM NM NM NMR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNM NMR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=132

* start-up
* weak long pull-up, a few hundred nA, overpowered by the pull-down once G is up
XU1 VDD VSS U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU2 U1 VSS U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU3 U2 VSS U3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU4 U3 VSS X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XUD X G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUI PB X G VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the cascode line follows G, so it is pulled down too until G is up
XUP PC X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the nmos cascode line pulled up too, else XM2C stays off and the multiplier waits for PB
XUN VDD X NM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nb diode, 2 uA/um at l = 1
* 5 % wider than the reference: the copies ran that much above it by channel-length modulation before they were cascoded, and the gain is centred on it
XP3 P3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XP3C NB PC P3 VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.5 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XN3 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* po reference for the buffer sources, a twelfth of their current and twelve times their degeneration
XNPO NPO NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascoded at nc, since PO follows VDD
XNPOC PO NC NPO VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPO PO PO SPO VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPO VDD SPO VSS sky130_fd_pr__res_high_po w=2.85 l=167

* nc stack, cascode at 2 uA/um over a res_high_po foot of about 0.42 V
* the foot drop is ptat like the mirror degeneration it must clear
XP4 P4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XP4C NC PC P4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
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
* cascoded, unlike the cells' 2 um long XMI, because RG sits far below their G
XRI RI PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=2 nf=2 ad=7.25 as=7.25 pd=51.2 ps=51.2
XRIC RG PC RI VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=51.2 ps=51.2

* vb loop, one stage with vb as its high-impedance node
* the copy takes 14/62.5 of the replica's bottom current, in 7 um fingers, the narrowest that copy a wide one within 2 %
* its cascode at nc holds the copy drain at the 0.25 V of rb
XVC VK RG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
XVK VB NC VK VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2

* vb source, single for the headroom at sf_cold; XP7's drain Q is held at VB, so XP8 copies it at the same drain voltage
* deep weak inversion and long, so XP8 stays saturated with 0.15 V across it
XP7 Q PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=250 l=3 nf=10 ad=72.5 as=72.5 pd=505.8 ps=505.8
* 1.5 copies, of which the resistor below takes about 0.05
XP8 VB PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=375 l=3 nf=15 ad=108.75 as=108.75 pd=758.7 ps=758.7
* with Q at VB, XP8's own conductance cancels and can come out negative, which puts a right-half-plane pole in the vb loop
* about 2 mohm to VSS keeps it positive at every corner; VB is held against VSS, so its current does not follow VDD
XRVB VB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294
* Q held at VB by a follower from VB and a diode at its density back up; both share QS, so their body effect cancels
* XP7's current short of 10 uA flows in the follower and pulls PV down, which closes XP7's loop
* lvt and short for the drain room above QS at fs_hot, where VB is lowest; XQF still keeps 0.11 V at sf_cold
XQF PV VB QS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQD Q Q QS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 12.5 uA from nb, a twin of the nb diode: 10 uA for XP7 and 2.5 uA for the follower
* QS follows VB, so any conductance here reaches VB as a negative one; hence the cascode
XN7 NK NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=1 nf=1 ad=1.81 as=1.81 pd=13.1 ps=13.1
XN8 QS NW NK VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.5 nf=1 ad=1.81 as=1.81 pd=13.1 ps=13.1
* cascode line: a narrow long diode in strong inversion, so NK sits about 0.2 V up and XN8 keeps room below QS at fs_hot
XPW PW PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPWC NW PC PW VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNW NW NW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=2.58 ps=2.58
* follower current into PV; its drain voltage is XP7's vsg, so it needs no cascode
XQP PV PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* vb start-up: with VB low the follower is off, so KB pulls PV down until VB is up
XKU1 VDD VSS K1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XKU2 K1 VSS KB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XKD KB VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP PV KB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filtered supply for the follower drain shields, about 220 kohm and 7 pf, a corner near 100 khz
* it carries only gate leakage, so VDDF sits at VDD in dc
XRVF VDD VDDF VSS sky130_fd_pr__res_high_po w=0.35 l=220
XCVF VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends sb_bias
