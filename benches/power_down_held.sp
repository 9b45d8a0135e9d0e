power_down_held: PD high through a 10 us supply ramp, released at 30 us
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 pwl(0 0 10u {vdd})
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
* PD's driver has its own supply, so PD is high from the start
VPDIN PDIN 0 pwl(0 0 30u 0 30.01u {vdd})

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vdd) v(vdd) v(pd) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 10n 230u 0 200n

let supply = -i(vdd)
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vcm)
let half = v(vdd)[length(time) - 1]/2

* largest supply current during the ramp, and the supply current before PD falls
meas tran idd_ramp_peak max supply from=0 to=10u
meas tran idd_held avg supply from=25u to=30u
meas tran bias_held max bias from=10u to=30u
let idd_ramp_peak_ua = 1e6*idd_ramp_peak
let idd_held_ua = 1e6*idd_held
let bias_held_ua = 1e6*bias_held
echo "idd_ramp_peak_ua = $&idd_ramp_peak_ua"
echo "idd_held_ua = $&idd_held_ua"
echo "bias_held_ua = $&bias_held_ua"

* alive check over the last 10 us
meas tran bias_end avg bias from=220u to=230u
meas tran cell_end avg cell from=220u to=230u
meas tran cm_end avg common from=220u to=230u
meas tran differential_end avg differential from=220u to=230u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  * wake as the power_down bench counts it, from PD falling through half the supply
  let falling = (time gt 30u) & (v(pd) lt half)
  let pd_fall = vecmin(time + 1*(1 - falling))
  let away = (abs(cell/cell_end - 1) gt 0.1) | (abs(differential - differential_end) gt 2e-3)
  let last_away = vecmax(away*(time gt pd_fall)*time)
  let wake = last_away - pd_fall
  let wake_us = 1e6*wake*(wake gt 0) + 0
  echo "wake_us = $&wake_us"
else
  echo "no figure: the bias or the main cell did not settle in its window"
end
.endc
.end
