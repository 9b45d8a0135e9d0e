sb_bias operating point
.include ../../ip/sb_bias.spice
.include ../../ip/sb_gm.spice

* supply, ramped so the bias starts as it does on the chip
Vsup VDD 0 pwl(0 0 2u {vdd})
Vbias VDD VDDB 0
Vcells VDD VDDC 0
Vref REF 0 {vref}

* flipped-follower sizes that sb_gm leaves open, at the values the replica is a quarter of
.param wb=100 lb=0.5 wh=30 wi=60

xbias VDDB 0 REF NB PB NC PC VB sb_bias
x1 VDDC 0 REF VB NB NC PB G1 sb_gm
x2 VDDC 0 REF VB NB NC PB G2 sb_gm

* density probes
Vnd ND 0 0.3
XTN ND NB 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vpd VDD PD 0.3
XTP PD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
INC NS 0 20u
XTC VDD NC NS 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
IPC VDD PS 10u
XTQ 0 PC PS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode probes fed from the bias lines themselves, as in the core
XSN NT NB 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSC VDD NC NT 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSP PT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSQ 0 PC PT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(nb) v(pb) v(nc) v(pc) v(vb) v(vdd) v(ns) v(ps) v(nt) v(pt) i(vbias) i(vnd) i(vpd) @m.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[id] @m.x2.xmb.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xrb.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 12u
let last = length(time) - 1
let ib = abs(@m.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
let ic1 = @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[id]
let ic2 = @m.x2.xmb.msky130_fd_pr__nfet_01v8_lvt[id]
let ifol = @m.x1.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let irep = @m.xbias.xrb.msky130_fd_pr__nfet_01v8_lvt[id]
let ibias_ua = ib[last] * 1e6
if ibias_ua > 4 and ibias_ua < 25
  let nb_v = v(nb)[last]
  let pb_v = v(pb)[last]
  let nc_v = v(nc)[last]
  let pc_v = v(pc)[last]
  let vb_v = v(vb)[last]
  let vdd_minus_vb = v(vdd)[last] - v(vb)[last]
  let nb_ua_per_um = abs(i(vnd)[last]) * 1e6 / 10
  let pb_ua_per_um = abs(i(vpd)[last]) * 1e6 / 10
  let nc_source_v = v(ns)[last]
  let pc_source_drop_v = v(vdd)[last] - v(ps)[last]
  let nc_source_tracking_v = v(nt)[last]
  let pc_source_drop_tracking_v = v(vdd)[last] - v(pt)[last]
  let replica_ua = irep[last] * 1e6
  let cell1_ua = ic1[last] * 1e6
  let cell2_ua = ic2[last] * 1e6
  let follower_ua = ifol[last] * 1e6
  let idd_bias_ua = abs(i(vbias)[last]) * 1e6
  echo "ibias_ua = $&ibias_ua"
  echo "nb_v = $&nb_v"
  echo "pb_v = $&pb_v"
  echo "nc_v = $&nc_v"
  echo "pc_v = $&pc_v"
  echo "vb_v = $&vb_v"
  echo "vdd_minus_vb = $&vdd_minus_vb"
  echo "nb_ua_per_um = $&nb_ua_per_um"
  echo "pb_ua_per_um = $&pb_ua_per_um"
  echo "nc_source_v = $&nc_source_v"
  echo "pc_source_drop_v = $&pc_source_drop_v"
  echo "nc_source_tracking_v = $&nc_source_tracking_v"
  echo "pc_source_drop_tracking_v = $&pc_source_drop_tracking_v"
  echo "replica_ua = $&replica_ua"
  echo "cell1_ua = $&cell1_ua"
  echo "cell2_ua = $&cell2_ua"
  echo "follower_ua = $&follower_ua"
  echo "idd_bias_ua = $&idd_bias_ua"
end
.endc
.end
