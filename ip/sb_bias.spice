.subckt sb_bias VDD VSS REF NB PB NC VB VBR PO VDDF PD VDDM Z ZSHUNT

* beta multiplier for NB, NC, PB, PO and PC; the cell current is set by the vb loop below
* 20/1 near moderate inversion, 4x wider for the log step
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
* its gate on PD, so the chain draws nothing in power-down
XU1 VDD PD U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU2 U1 VSS U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU3 U2 VSS U3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XU4 U3 VSS X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XUD X G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUI PB X G VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the cascode line follows G, so it is pulled down too until G is up
XUP PC X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the nmos cascode line pulled up too, else XM2C stays off and the multiplier waits for PB
XUN VDD X NM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PB pulled down too: power-down leaves it at VDD, and XUI alone took about 1.5 us to bring it down at sf_cold
XUK PB X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* vb: a constant-transconductance loop of two composites at the cells' lengths and terminals
* unit composite, half a cell; nmos gate on VBM behind XRVM, pmos gate on Z, the replica of the cells' INL
* twice the area of the first cut: the four composites held 78 % of the cell current's mismatch variance
XCN1 VDD VBM S1 S1 sky130_fd_pr__nfet_01v8_lvt w=800 l=1 nf=40 ad=232 as=232 pd=1646.4 ps=1646.4
XCP1 D1 Z S1 VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=30 ad=174 as=174 pd=1234.8 ps=1234.8
* its current back to Z through R1, res_high_po as wide as the loads
* 10.82, not half of 22.9: the contact heads do not halve, and the gain is centred on it
XR1 D1 Z VSS sky130_fd_pr__res_high_po w=2.85 l=10.82
* three times wider composite, pmos gate at the top of R1, its current back to Z through R2 = R1
* K = 3, not 4: at 4, I1 R1 left the unit's pmos 0.09 V of drain room at fs_hot (doc/notes/bias-centring.md)
XCN2 VDD VBM S2 S2 sky130_fd_pr__nfet_01v8_lvt w=2400 l=1 nf=120 ad=696 as=696 pd=4939.2 ps=4939.2
XCP2 D2 D1 S2 VDD sky130_fd_pr__pfet_01v8_lvt w=1800 l=0.35 nf=90 ad=522 as=522 pd=3704.4 ps=3704.4
XR2 D2 Z VSS sky130_fd_pr__res_high_po w=2.85 l=10.82

* Z: folded flipped follower at REF, a quarter of the cells' input follower at their density and drain voltage
XZF ZD ZG Z Z sky130_fd_pr__nfet_01v8_lvt w=140 l=0.7 nf=7 ad=40.6 as=40.6 pd=288.1 ps=288.1
* gate low-pass, about 50 kohm and 2 pf: Z's supply ripple would reach an undriven REF through XZF's gate capacitance
XRZG REF ZG VSS sky130_fd_pr__res_high_po w=0.35 l=50
XCZG ZG VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XZD ZE VDDF ZD VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=2 ad=14.5 as=14.5 pd=102.3 ps=102.3
* 1.25 follower currents into ZE through a long pmos mirror from an nb sink at the cells' sink density
XZS1 ZM NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=62.5 l=3 nf=3 ad=18.12 as=18.12 pd=128.5 ps=128.5
XZP1 ZM ZM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=10 ad=58 as=58 pd=411.6 ps=411.6
XZP2 ZE ZM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=10 ad=58 as=58 pd=411.6 ps=411.6
* the surplus folds through a pmos cascode at PC into a quarter-current nb sink at ZF
XZK ZF PC ZE VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=82.32 ps=82.32
XZS2 ZF NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=3 nf=1 ad=3.625 as=3.625 pd=26.16 ps=26.16
* shunt: takes the follower current and I1 + I2 from Z
* its drain ZSHUNT is a port of its own, so a bench can open the z loop there
* l=1, not 0.5: 2 dB more gain margin in the z loop, and still saturated at fs_hot
XZH ZSHUNT ZF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=11.6 pd=82.32 ps=82.32
* z loop compensation at ZF, the fold's high-impedance node
* the series resistor's zero lifts the phase at the 50 to 63 MHz crossover
XCZ ZC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRZ ZF ZC VSS sky130_fd_pr__res_high_po w=2.85 l=4.5

* amplifier: pmos pair on D1 and D2, diode loads, a current-mirror output with VB as its only high-impedance node
* 9 uA tail: at 20 uA the vb loop crossed at 4 MHz with 30 degrees, against the poles of R1 and R2 with the gates on D1 and D2
* at 10 uA the margin fell to 54.5 degrees at ss, -20 C, 1.98 V, low passives
* at 6 uA the start-up took 2.2 us at sf_cold, slewing VB into the cells' gates
XAT AT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XA1 A1 D2 AT VDD sky130_fd_pr__pfet_01v8 w=200 l=2 nf=10 ad=58 as=58 pd=411.6 ps=411.6
XA2 A2 D1 AT VDD sky130_fd_pr__pfet_01v8 w=200 l=2 nf=10 ad=58 as=58 pd=411.6 ps=411.6
XAN1 A1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
XAN2 A2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
* D2 up: less sink from VB, more source into it
XAN3 VB A1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
XAN4 AP A2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
XAP1 AP AP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=164.6 ps=164.6
XAP2 VB AP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=164.6 ps=164.6

* start-up: a sense composite at a fortieth of a cell, at VB and Z; until it carries about three quarters of its settled current
* K1 stays up, K2 down, and XKI pulls VB up
XKN VDD VB KS KS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=11.6 pd=82.32 ps=82.32
XKP KM Z KS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=8.7 as=8.7 pd=62.32 ps=62.32
* release comparator of unit fingers: XKD sinks 8/3 of the sense current against four 1/1 pb fingers,
* so the release falls at 63 to 85 % of the settled sense current over the corners
* drawn large: at 3/1, 2/1 and 1/1 its mismatch exceeded the release's margin at ss_cold
XKM KM KM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=6 ad=1.74 as=1.74 pd=18.96 ps=18.96
XKD K1 KM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=16 ad=4.64 as=4.64 pd=50.56 ps=50.56
XKU K1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=4 ad=1.16 as=1.16 pd=12.64 ps=12.64
XKU3 VDD VSS KU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XKU4 KU3 VSS K2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.08 ps=1.08
XK2 K2 K1 KE VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no injection before NB is up, else VB runs ahead of Z and the cells overshoot
XKE KE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um, because VB leaves power-down from VSS or below; at 1 um the wake took 2.1 us at sf_cold
XKI VB K2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBR is a port of its own, so a bench can open the vb loop there
* about 5 kohm between VB and the multiplier's gates, so their capacitance does not hold VB still at the signal frequency
* the main cell's S couples part of the signal onto VB, and the replica's current then cancels part of the two paths' phase difference
* without it the phase error read 2.6 degrees at ss_cold; with the multiplier at half its size, 10 kohm left the vb loop 56.6 degrees at tt and 30 kohm 45
XRVM VBR VBM VSS sky130_fd_pr__res_high_po w=0.69 l=10

* filtered supply for the follower drain shields, about 220 kohm and 7 pf, a corner near 100 khz
* it carries only gate leakage, so VDDF sits at VDD in dc
XRVF VDD VDDF VSS sky130_fd_pr__res_high_po w=0.35 l=220
XCVF VDDF VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* power-down, PD high: PB, PO and AP to VDD, NB, NC, VB, G, X, ZF and Z to VSS
* standard threshold and short, so their leakage is small and they move each line within a few ns
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPB PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPO PO PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the amplifier's mirror too, else XAP2 leaks into VB
XSAP AP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNC NC PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSVB VB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG G PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the start-up's gate, else XUI would carry PB's pull-up into G
XSX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* header of the core's pmos mirrors, about 7 ohm at ss, -20 C, 1.62 V, so about 6 mV below VDD with their 0.8 mA
* pulling their drains low alone left them leaking about 50 uA each at fs, 85 C
* high threshold, because its gate is the pin: a standard one passed about 10 uA at fs, 85 C with PD at 1.8 V on 1.98 V
XSM VDDM PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=700 l=0.15 nf=35 ad=203 as=203 pd=1420.3 ps=1420.3
* the shunt's gate, else XZH and the follower at REF carry current from VDD
XSZF ZF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Z too, else it floats up to 1.5 V, and its fall on waking drags VB below VSS through the replicas' gates
XSZ Z PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sb_bias
