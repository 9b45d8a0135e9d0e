offset: untrimmed differential output offset with the input at the reference
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 pwl(0 0 2u {vdd})
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 10n 12u

* alive check over the settled last microsecond
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let common = (v(outp) + v(outn))/2 - v(vcm)
let differential = v(outp) - v(outn)
meas tran bias_end avg bias from=11u to=12u
meas tran cell_end avg cell from=11u to=12u
meas tran cm_end avg common from=11u to=12u
meas tran vos avg differential from=11u to=12u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  let vos_mv = 1e3*vos
  let vos_abs_mv = abs(vos_mv)
  echo "vos_mv = $&vos_mv"
  echo "vos_abs_mv = $&vos_abs_mv"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
