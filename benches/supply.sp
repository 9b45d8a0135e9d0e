supply: idle supply current after start-up
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 pwl(0 0 2u {vdd})
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
save i(vdd) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 10n 12u

* alive check over the settled last microsecond
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let common = (v(outp) + v(outn))/2 - v(vcm)
meas tran bias_end avg bias from=11u to=12u
meas tran cell_end avg cell from=11u to=12u
meas tran cm_end avg common from=11u to=12u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  let supply = -i(vdd)
  meas tran idd avg supply from=11u to=12u
  let idd_ma = 1e3*idd
  echo "idd_ma = $&idd_ma"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
