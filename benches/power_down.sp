power_down: supply current in power-down, and the times to leave it and to enter it
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
* PDIN low puts PD high: off at the operating point, on from 1 us, off again from 201 us to the end
VPDIN PDIN 0 pwl(0 0 1u 0 1.01u {vdd} 201u {vdd} 201.01u 0)

.control
set num_threads=1
* gear, because the trapezoidal rule leaves a ringing of a few uA in i(vdd) that does not die out in power-down
option method=gear reltol=1e-4

* the operating point with PD high stands for the end of a long power-down
* nodes that only leakage defines sit there: the composites' sources at up to 1.4 V at the cold corners
op
let idd_off_op_ua = -1e6*i(vdd)
echo "idd_off_op_ua = $&idd_off_op_ua"

save i(vdd) v(vdd) v(pd) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 10n 1201u 0 1u

let supply = -i(vdd)
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2 - v(vcm)
let half = v(vdd)[0]/2

* alive check over the last 10 us before PD rises again
meas tran bias_end avg bias from=191u to=201u
meas tran cell_end avg cell from=191u to=201u
meas tran cm_end avg common from=191u to=201u
meas tran differential_end avg differential from=191u to=201u
meas tran idd_on avg supply from=191u to=201u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
let idd_on_ma = 1e3*idd_on
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
echo "idd_on_ma = $&idd_on_ma"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  * wake: from PD falling through half the supply until the main cell's current stays within 10 %
  * and the differential output within 2 mV of their values over the last 10 us
  let falling = (time gt 1u) & (time lt 201u) & (v(pd) lt half)
  let pd_fall = vecmin(time + 1*(1 - falling))
  let away = (abs(cell/cell_end - 1) gt 0.1) | (abs(differential - differential_end) gt 2e-3)
  let last_away = vecmax(away*(time gt pd_fall)*(time lt 201u)*time)
  let wake = last_away - pd_fall
  let wake_us = 1e6*wake*(wake gt 0) + 0
  echo "wake_us = $&wake_us"

  * entry: from PD rising through half the supply until the supply current stays below 1 % of its on value
  let rising = (time gt 201u) & (v(pd) gt half)
  let pd_rise = vecmin(time + 1*(1 - rising))
  let drawing = supply gt 0.01*idd_on
  let last_drawing = vecmax(drawing*(time gt pd_rise)*time)
  let entry = last_drawing - pd_rise
  let entry_us = 1e6*entry*(entry gt 0) + 0
  echo "entry_us = $&entry_us"

  * supply current over the last 100 us of a 1 ms power-down, and over the 100 us ending halfway, to show that it has stopped moving
  * 1 ms is enough: at fs_hot, the only corner above a few nA, it is then within 0.01 % of its value after 20 ms and at the operating point,
  * and elsewhere it falls monotonically as the last floating nodes charge
  meas tran idd_off_mid avg supply from=601u to=701u
  meas tran idd_off_end avg supply from=1101u to=1201u
  let idd_off_mid_ua = 1e6*idd_off_mid
  let idd_off_end_ua = 1e6*idd_off_end
  echo "idd_off_mid_ua = $&idd_off_mid_ua"
  echo "idd_off_end_ua = $&idd_off_end_ua"

  * wake waveform for the datasheet, from 0 to 6 us
  let index = vector(length(time))
  let last = vecmax((time le 6u)*index)
  let pd_v = v(pd)[0,$&last]
  let cell_current_ua = 1e6*cell[0,$&last]
  let differential_mv = 1e3*differential[0,$&last]
  let supply_ma = 1e3*supply[0,$&last]
  let time = time[0,$&last]
  setscale time
  set wr_singlescale
  set wr_vecnames
  wrdata wake.dat pd_v cell_current_ua differential_mv supply_ma
else
  echo "no figure: the bias or the main cell did not settle in its window"
end
.endc
.end
