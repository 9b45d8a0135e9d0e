headroom: operating-point margins over the input swing
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN SWING 0 {vref}
VSWING INS SWING 0
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
* the sweep stands for the IF signal, which an undriven REF does not follow: REF is held where its low-pass
* puts it at the operating point, IN's dc level, and is left alone when driven
op
let held = v(ref)
alter vref dc = $&held
alter @rref[resistance] = 1m
destroy all
save v(vdd) v(outp) v(outn) v(vcm) v(xdut.vb)
+ v(xdut.xcore.main_inl) v(xdut.xcore.xmain.s) v(xdut.xcore.xmain.b) v(xdut.xcore.xreplica.s) v(xdut.xcore.xreplica.b)
+ v(xdut.lp) v(xdut.ln) v(xdut.xcore.mlp) v(xdut.xcore.rln) v(xdut.xcore.slp) v(xdut.xcore.sln) v(xdut.xcore.smc) v(xdut.xcore.src)
+ v(xdut.xbufp.mid) v(xdut.xbufn.mid)
+ @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xmain.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xmain.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xreplica.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xmain.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xmlp1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xmlp2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xrln1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xrln2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xqmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xqrc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbufp.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbufn.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* the input over the 50 mV peak of the transient rows
dc vswing -0.05 0.05 0.01

* alive check at the middle of the sweep
let bias_ua = 1e6*abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id][5])
let cell_ua = 1e6*abs(@m.xdut.xcore.xmain.xmp.msky130_fd_pr__pfet_01v8_lvt[id][5])
let cm_error_mv = 1e3*((v(outp)[5] + v(outn)[5])/2 - v(vcm)[5])
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 100) & (cell_ua lt 400) & (abs(cm_error_mv) lt 50)

if alive
  * composite pmos of both cells, drain above b
  let main_composite = v(xdut.xcore.xmain.s) - v(xdut.xcore.xmain.b) - @m.xdut.xcore.xmain.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let replica_composite = v(xdut.xcore.xreplica.s) - v(xdut.xcore.xreplica.b) - @m.xdut.xcore.xreplica.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let composite = vector(2)
  let composite[0] = vecmin(main_composite)
  let composite[1] = vecmin(replica_composite)
  let composite_mv = 1e3*vecmin(composite)
  * the four output copies, bottom device and cascode
  let copy = vector(6)
  let copy[0] = vecmin(v(xdut.xcore.mlp) - v(xdut.xcore.slp) - @m.xdut.xcore.xmlp1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let copy[1] = vecmin(v(xdut.lp) - v(xdut.xcore.mlp) - @m.xdut.xcore.xmlp2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let copy[2] = vecmin(v(xdut.xcore.rln) - v(xdut.xcore.sln) - @m.xdut.xcore.xrln1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let copy[3] = vecmin(v(xdut.ln) - v(xdut.xcore.rln) - @m.xdut.xcore.xrln2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let copy[4] = vecmin(v(xdut.xcore.smc) - v(xdut.ln) - @m.xdut.xcore.xqmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let copy[5] = vecmin(v(xdut.xcore.src) - v(xdut.lp) - @m.xdut.xcore.xqrc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let copy_mv = 1e3*vecmin(copy)
  * main follower sink at the input trough
  let sink_mv = 1e3*vecmin(v(xdut.xcore.main_inl) - @m.xdut.xcore.xmain.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  * buffer midpoint sinks
  let buffer = vector(2)
  let buffer[0] = vecmin(v(xdut.xbufp.mid) - @m.xdut.xbufp.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let buffer[1] = vecmin(v(xdut.xbufn.mid) - @m.xdut.xbufn.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let buffer_mv = 1e3*vecmin(buffer)
  let vb_mv = 1e3*vecmin(v(vdd) - v(xdut.vb))
  echo "composite_mv = $&composite_mv"
  echo "copy_mv = $&copy_mv"
  echo "sink_mv = $&sink_mv"
  echo "buffer_mv = $&buffer_mv"
  echo "vb_mv = $&vb_mv"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
