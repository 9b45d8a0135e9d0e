.subckt sb_gm VDD VSS IN VB NB NC PB G

* input follower, body at source in its own p-well
XMF VDD IN INL INL sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=5 ad=29 as=29 pd=203 ps=203
* follower sink, long for low flicker noise
XMS INL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=5 ad=29 as=29 pd=203 ps=203

* composite: wide nmos keeps VB low enough at ss_cold
XMN VDD VB S S sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=10 ad=58 as=58 pd=406 ps=406
* short and wide pmos, weak inversion and low threshold
XMP B INL S S sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=20 ad=116 as=116 pd=812 ps=812

* bottom input held near 0.25 V by a flipped follower, because a plain diode leaves XMP in triode at ff_hot
* XMB at the copies' density with 50 uA more, so every copy carries the composite current plus 40 uA
XMB B G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=125 l=0.5 nf=5 ad=36 as=36 pd=253 ps=253
* follower at the cascode density, so B equals the copies' drain voltage
XMH G NC B VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=2 ad=7.3 as=7.3 pd=51 ps=51
* 50 uA keeps the follower pole above the loop's crossover
XMI G PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=4 ad=14.5 as=14.5 pd=102 ps=102
.ends sb_gm
