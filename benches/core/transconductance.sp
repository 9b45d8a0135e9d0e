sb_core differential transconductance with bench bias lines
.include ../../ip/sb_core.spice

Vsup VDD 0 {vdd}
Vcore VDD VDDC 0
Vref REF 0 {vref}
Vin INS 0 {vref}
Rsource INS IN 1k

* nb and pb diodes at the densities of sb_bias
Inb VDD NB 20u
XDN NB NB 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Ipb PB 0 10u
XDP PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nc diode over its res_high_po foot, as in sb_bias
Inc VDD NC 40u
XDC NC NC NX 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
XRC NX 0 0 sky130_fd_pr__res_high_po w=0.69 l=23

* vb from a 1/40 copy of one cell's follower and composite at ref, 5 uA for the composite's 200 uA
XVF VDD REF VL VL sky130_fd_pr__nfet_01v8_lvt w=14 l=0.7 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6
XVS VL NB 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ivb VDD VB 5u
XVN VB VB VS VS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=11.6 as=11.6 pd=81 ps=81
XVP 0 VL VS VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=8.7 as=8.7 pd=61 ps=61

* outputs held near the load's common mode
Vlp LP 0 0.9
Vln LN 0 0.9

* the main cell's flipped-follower loop closed as at the top level
XDUT VDDC 0 IN REF VB NB NC PB LP LN GM GM VDDC VDDC sb_core

.control
set num_threads=1
save v(vdd) v(ref) v(vb) i(vcore) i(vlp) i(vln)
op
let vref_v = v(ref)
let vb_v = v(vb)
let idd_ma = abs(i(vcore)) * 1e3
let offset_ua = (i(vlp) - i(vln)) * 1e6
echo "vb_v = $&vb_v"
echo "idd_ma = $&idd_ma"

* alive: both cells, their copies and mirrors draw about 1.7 mA at tt, and vb leaves the composite room
if idd_ma > 0.8 and idd_ma < 3.5 and vb_v > 0.9 and vb_v < v(vdd) - 0.1
  echo "offset_ua = $&offset_ua"
  let high = vref_v + 0.005
  let low = vref_v - 0.005
  set high = $&high
  set low = $&low
  alter vin dc = $high
  op
  let up = i(vlp) - i(vln)
  set up = $&up
  alter vin dc = $low
  op
  let gm_ms = ($up - (i(vlp) - i(vln))) / 0.01 * 1e3
  echo "gm_ms = $&gm_ms"
else
  echo "no figure: the core is not alive"
end
.endc
.end
