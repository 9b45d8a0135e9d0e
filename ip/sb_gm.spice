.subckt sb_gm VDD VSS IN VB NB NC PB G

* input follower, body at source in its own p-well
* area set by the offset sigma, w/l kept near 400 for the same level shift
XMF VDD IN INL INL sky130_fd_pr__nfet_01v8_lvt w=280 l=0.7 nf=14 ad=81 as=81 pd=568 ps=568
* follower sink, long for low flicker noise and a small share of the offset
XMS INL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=10 ad=58 as=58 pd=406 ps=406

* composite: wide nmos keeps VB low enough at ss_cold, long for matching
XMN VDD VB S S sky130_fd_pr__nfet_01v8_lvt w=800 l=1 nf=40 ad=232 as=232 pd=1623 ps=1623
* short and wide pmos, weak inversion and low threshold
* body at vdd raises its vsg most at ff_hot, where S needs the room
XMP B INL S VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=232 as=232 pd=1623 ps=1623

* bottom input held at 0.3 to 0.5 V by a flipped follower, because a plain diode leaves XMP in triode at ff_hot
* XMB is 1.25 copies wide for the composite current plus 50 uA, so a copy carries 200 uA when the composite does
XMB B G SB VSS sky130_fd_pr__nfet_01v8_lvt w=125 l=0.5 nf=5 ad=36 as=36 pd=253 ps=253
* about 0.15 V of degeneration, which cuts the mirror's noise and mismatch
XRB SB VSS VSS sky130_fd_pr__res_high_po w=2.85 l=3.4
* follower at 5 uA/um, so B sits about 30 mV below the copies' drains
XMH G NC B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 50 uA keeps the follower pole above the loop's crossover, long for matching
XMI G PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
* about 0.8 pF holds the flipped follower's crossover below the pole at B, which XMP's drain makes slow
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends sb_gm
