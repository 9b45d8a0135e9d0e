startup: settling of the bias and of the main cell after a 10 us supply ramp
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 pwl(0 0 10u {vdd})
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 5n 20u 0 5n

* settled values over the last microsecond, each within its window
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let common = (v(outp) + v(outn))/2 - v(vcm)
meas tran bias_end avg bias from=19u to=20u
meas tran cell_end avg cell from=19u to=20u
meas tran cm_end avg common from=19u to=20u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  * last time either current lies more than 10 % from its settled value
  let away = (abs(bias/bias_end - 1) gt 0.1) | (abs(cell/cell_end - 1) gt 0.1)
  let last_away = vecmax(away*time)
  let settle = last_away - 10u
  let settle_us = 1e6*settle*(settle gt 0) + 0
  echo "settle_us = $&settle_us"
  * waveforms for the datasheet
  let bias_current_ua = 1e6*bias
  let cell_current_ua = 1e6*cell
  let output_common_v = (v(outp) + v(outn))/2
  set wr_singlescale
  set wr_vecnames
  wrdata startup.dat bias_current_ua cell_current_ua output_common_v v(vcm)
else
  echo "no figure: the bias or the main cell did not settle in its window"
end
.endc
.end
