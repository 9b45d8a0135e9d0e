.include sb_gm.spice
.subckt sb_core VDD VSS IN REF VB NB NC PB LP LN

* main cell at IN, replica cell at REF
XMAIN VDD VSS IN VB NB NC PB GM sb_gm
XREPLICA VDD VSS REF VB NB NC PB GR sb_gm

* copies degenerated like XMB in each cell

* main copy sinking from LP
XMLP1 MLP GM SLP VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203
XRSLP SLP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XMLP2 LP NC MLP VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203
* main copy into its pmos diode
XMPD1 MPD GM SPD VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203
XRSPD SPD VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XMPD2 PGM NC MPD VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203

* main pmos mirror, small and degenerated for speed
XRMD VDD SMD VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XQMD1 PGM PGM SMD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XRMC VDD SMC VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XQMC1 LN PGM SMC VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3

* replica copy sinking from LN
XRLN1 RLN GR SLN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203
XRSLN SLN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XRLN2 LN NC RLN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203
* replica copy into its pmos diode
XRPD1 RPD GR SRP VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203
XRSRP SRP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XRPD2 PGR NC RPD VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203

* replica pmos mirror
XRRD VDD SRD VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XQRD1 PGR PGR SRD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XRRC VDD SRC VSS sky130_fd_pr__res_high_po w=2.85 l=4.5
XQRC1 LP PGR SRC VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
.ends sb_core
