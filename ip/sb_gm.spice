.subckt sb_gm VDD VSS IN VB NB NC PB G H VDDF SB INL
* SB and INL are brought out so that sb_core names them as its layout labels them, for the benches

* input follower, body at source in its own p-well
* wide for a low vgs, which lifts S at fs_hot
XMF D IN INL INL sky130_fd_pr__nfet_01v8_lvt w=560 l=0.7 nf=28 ad=162 as=162 pd=1137 ps=1137
* drain shield, gate on the filtered supply, so that the follower's drain capacitance couples no ripple into IN
XMD VDD VDDF D VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=10 ad=58 as=58 pd=406 ps=406
* follower sink, long for low flicker noise and a small share of the offset
XMS INL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=3 nf=10 ad=58 as=58 pd=406 ps=406

* composite: wide nmos keeps VB low enough at sf_cold
XMN VDD VB S S sky130_fd_pr__nfet_01v8_lvt w=1600 l=1 nf=80 ad=464 as=464 pd=3248 ps=3248
* short and wide pmos, weak inversion and low threshold, area set by the offset sigma
* body at vdd raises its vsg most at the hot corners, where S needs the room
XMP B INL S VDD sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.35 nf=60 ad=348 as=348 pd=2436 ps=2436

* bottom input held by a flipped follower, because a plain diode leaves XMP in triode at ff_hot
* XMB is 1.25 copies wide for the composite current plus 50 uA, so a copy carries 200 uA when the composite does
XMB B G SB VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=10 ad=72 as=72 pd=508 ps=508
* about 0.14 V of degeneration, which cuts the mirror's noise and mismatch
* two wide resistors in parallel, because the kit's head mismatch falls only with the width
XRB1 SB VSS VSS sky130_fd_pr__res_high_po w=5.73 l=17.44
XRB2 SB VSS VSS sky130_fd_pr__res_high_po w=5.73 l=17.44
* follower at 10 uA/um, so B sits about 70 mV below the copies' drains and XMP keeps its drain room at fs_hot
* its drain is a port of its own, joined to G at the level above, so a bench can open the loop there
XMH H NC B VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* 50 uA keeps the follower pole above the loop's crossover, long for matching
XMI G PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
* about 1.1 pF holds the flipped follower's crossover below the pole at B, which XMP's drain makes slow
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends sb_gm
