.subckt sb_buf VDD VSS IN OUT NB PB

* nmos follower, body at source in its own p-well
* wide for a low vgs, which keeps IN near the load node level
XMN VDD IN MID MID sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* midpoint sink, 30 uA from NB
XMS MID NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74

* pmos follower, body at source
* 7 um per uA keeps vsg near 0.47 V at ss_cold, so the sink below MID stays saturated
XMP VSS MID OUT OUT sky130_fd_pr__pfet_01v8_lvt w=500 l=0.35 nf=50 ad=145 as=145 pd=1029 ps=1029
* output source, 110 uA from PB, 40 uA of it into the load
XMC OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=1 nf=11 ad=31.9 as=31.9 pd=226.38 ps=226.38
.ends sb_buf
