gain_supply: differential gain at 1 MHz at both supply ends, at the corner's process and temperature
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref} ac 1
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1

* low supply
alter vdd dc = 1.62
op
let bias_ua = 1e6*abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell_ua = 200*v(xdut.xcore.main_sb)/v(nrefb)
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
echo "bias_low_ua = $&bias_ua"
echo "cell_low_ua = $&cell_ua"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)
ac lin 1 1e6 1e6
let gain = db((v(outp) - v(outn))/v(ins))
set gain_low = $&gain
setplot op1
set alive_low = $&alive

* high supply
alter vdd dc = 1.98
op
let bias_ua = 1e6*abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell_ua = 200*v(xdut.xcore.main_sb)/v(nrefb)
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
echo "bias_high_ua = $&bias_ua"
echo "cell_high_ua = $&cell_ua"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)
ac lin 1 1e6 1e6
let gain = db((v(outp) - v(outn))/v(ins))
set gain_high = $&gain
setplot op2
set alive_high = $&alive

if $alive_low & $alive_high
  let gain_low_db = $gain_low
  let gain_high_db = $gain_high
  let gain_rise_db = gain_high_db - gain_low_db
  let gain_change_db = abs(gain_rise_db)
  echo "gain_low_db = $&gain_low_db"
  echo "gain_high_db = $&gain_high_db"
  echo "gain_rise_db = $&gain_rise_db"
  echo "gain_change_db = $&gain_change_db"
else
  echo "no figure: the circuit is not alive at both supply ends"
end
.endc
.end
