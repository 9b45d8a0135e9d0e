power_down_ramp: PD toggled during a 10 us supply ramp, then low
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 pwl(0 0 10u {vdd})
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
* PD's driver has its own supply, so PD is high from 3 to 5 us and from 7 to 9 us while VDD is still rising
VPDIN PDIN 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 5u 0 5.01u {vdd} 7u {vdd} 7.01u 0 9u 0 9.01u {vdd})

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vdd) v(vdd) v(pd) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 5n 40u 0 5n

let supply = -i(vdd)
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vcm)

* supply current at the end of each stretch with PD high, VDD then at half and at nine tenths of its final value
meas tran idd_first avg supply from=4.8u to=5u
meas tran idd_second avg supply from=8.8u to=9u
let idd_first_ua = 1e6*idd_first
let idd_second_ua = 1e6*idd_second
echo "idd_first_ua = $&idd_first_ua"
echo "idd_second_ua = $&idd_second_ua"

* alive check over the last 10 us
meas tran bias_end avg bias from=30u to=40u
meas tran cell_end avg cell from=30u to=40u
meas tran cm_end avg common from=30u to=40u
meas tran differential_end avg differential from=30u to=40u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  * from the end of the ramp, as the startup row counts, until the bias and main cell currents stay within 10 %
  * and the differential output within 2 mV of their settled values
  let away = (abs(bias/bias_end - 1) gt 0.1) | (abs(cell/cell_end - 1) gt 0.1) | (abs(differential - differential_end) gt 2e-3)
  let last_away = vecmax(away*time)
  let settle = last_away - 10u
  let settle_us = 1e6*settle*(settle gt 0) + 0
  echo "settle_us = $&settle_us"
else
  echo "no figure: the bias or the main cell did not settle in its window"
end
.endc
.end
