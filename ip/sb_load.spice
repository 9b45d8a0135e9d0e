.subckt sb_load VDD VSS LP LN OUTP OUTN VCM NB PB VCMX FB SHUNT PD

* load resistors, about 0.85 kohm each, set for the gain
XRP LP VCMX VSS sky130_fd_pr__res_high_po w=2.85 l=6.2
XRN LN VCMX VSS sky130_fd_pr__res_high_po w=2.85 l=6.2

* sense pairs, bodies at the tails in their own p-wells
XM1P D1 OUTP TP TP sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2P D2 VCM TP TP sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM1N D1 OUTN TN TN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2N D2 VCM TN TN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* tails, 2.5 uA each
* a small gm keeps the loop near 1 MHz, so it adds no quadrature common mode at 20 MHz
XTP TP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XTN TN NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* mirror load, diode on the sensed side so G and FB fall when the outputs rise
XMD D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMM D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* second stage, 20 uA, the mirror's density so D2 rests at D1
XMO G D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMK G NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* miller compensation, about 4 pF, zero resistor about 7 kohm above 1/gm of XMO
XRZ D2 CZ VSS sky130_fd_pr__res_high_po w=1.41 l=30
XCC CZ G sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* super source follower drives FB, a few tens of ohms at 20 MHz
* pmos follower, body at source in its own n-well, 80 uA
* G rests a vsg below FB, so there is room at every corner
XMF X G FB FB sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
* follower sink, 80 uA from NB
XMX X NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* shunt, takes the rest of the source current and any common-mode current
* its drain is a port of its own, joined to FB at the top level, so a bench can open the local loop
XMN SHUNT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* local loop pole, about 1 pF
* the resistor, about 1.6 kohm, damps the inductive output against the FB capacitance
XCX CX VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRX X CX VSS sky130_fd_pr__res_high_po w=1.41 l=6
* source, about 190 uA from PB at 27 C
XMB FB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=1 nf=18 ad=52.2 as=52.2 pd=370.44 ps=370.44
* snubber, damps the follower's inductive output against the capacitance at FB (peak about 450 Ohm)
XRS FB FS VSS sky130_fd_pr__res_high_po w=2.85 l=3.5
XCS FS VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* power-down, PD high: VCMX to VSS, so LP, LN and the outputs are held low rather than left floating
XSV VCMX PD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends sb_load
