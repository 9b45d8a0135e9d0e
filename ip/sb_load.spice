.subckt sb_load VDD VSS LP LN OUTP OUTN VCM NB PB VCMX FB

* load resistors, about 1 kohm each, set for the gain
XRP LP VCMX VSS sky130_fd_pr__res_high_po w=2.85 l=8.2
XRN LN VCMX VSS sky130_fd_pr__res_high_po w=2.85 l=8.2

* sense pairs, bodies at the tails in their own p-wells
XM1P D1 OUTP TP TP sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2P D2 VCM TP TP sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM1N D1 OUTN TN TN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2N D2 VCM TN TN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* tails, 10 uA each
XTP TP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTN TN NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror load, diode on the sensed side so FB falls when the outputs rise
XMD D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output stage, 90 uA
* the sink sets how much common-mode current FB can take in
XMO FB D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22
XMK FB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=1 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22

* miller compensation, zero resistor about 2.6 kohm, cap about 1 pF
XRZ D2 CZ VSS sky130_fd_pr__res_high_po w=1.41 l=10
XCC CZ FB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends sb_load
