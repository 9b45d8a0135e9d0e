* bench bias diodes at the densities of sb_bias
* bias line noise belongs to sb_bias, so the bench diodes are bypassed
Inb VDD NB 20u
XDN NB NB 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ipb PB 0 10u
XDP PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ipo PO 0 10.3u
XDPO PO PO SPO VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPO VDD SPO 0 sky130_fd_pr__res_high_po w=2.85 l=167
Cnb NB 0 1n
Cpb PB VDD 1n
Cpo PO VDD 1n
