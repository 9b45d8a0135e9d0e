startup_release: the vb start-up's injector gate K2 and any sustained swing of the main cell, settled after a small supply step from the operating point
.include ../ip/speedbalun.spice
.include harness.spice
* a 10 mV step at 100 ns kicks the operating point, so that an unstable one shows
VDD VDD 0 pwl(0 {vdd} 100n {vdd} 110n {vdd + 0.01})
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xbias.k2) v(xdut.xcore.main_sb) v(nrefb)
* figures from the last microsecond only: in some samples the solver's operating point has the beta multiplier
* nearly off with its start-up half on, which the circuit leaves within about 3 us and settles by 5 us
tran 5n 6u 0 5n

* alive check over the last microsecond
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let common = (v(outp) + v(outn))/2 - v(vcm)
meas tran bias_end avg bias from=5u to=6u
meas tran cell_mean avg cell from=5u to=6u
meas tran cm_end avg common from=5u to=6u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_mean
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  * K2 below VDD in percent, at its largest over the last microsecond
  let drop = 100*(v(vdd) - v(xdut.xbias.k2))/v(vdd)
  meas tran drop_max max drop from=5u to=6u
  let gate_pct = drop_max
  * swing of the main cell's current over the last microsecond, peak to peak in percent of its mean
  meas tran cell_pp pp cell from=5u to=6u
  let cell_swing_pct = 100*cell_pp/cell_mean
  echo "gate_pct = $&gate_pct"
  echo "cell_swing_pct = $&cell_swing_pct"
else
  echo "no figure: the bias or the main cell is not in its window 5 us after the operating point"
end
.endc
.end
