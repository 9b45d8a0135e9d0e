ac: gain, bandwidth and phase error of the whole circuit
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref} ac 1
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
op

* alive check
let bias_ua = 1e6*abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell_ua = 200*v(xdut.xcore.main_sb)/v(nrefb)
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  ac dec 50 100k 10g
  let differential = v(outp) - v(outn)
  let gain = db(differential/v(ins))
  meas ac gain_1mhz find gain at=1e6
  let low = gain_1mhz - 3
  meas ac bandwidth when gain=low fall=1
  * departure from 180 degrees, positive when outp leads outn by more than 180
  let split = 180/pi*(cph(v(outp)) - cph(v(outn))) - 180
  let wrapped = split - 360*floor((split + 180)/360)
  meas ac phase_signed find wrapped at=20e6
  let gain_db = gain_1mhz
  let bw_mhz = bandwidth/1e6
  let phase_abs = abs(phase_signed)
  echo "gain_db = $&gain_db"
  echo "bw_mhz = $&bw_mhz"
  echo "phase_err_deg = $&phase_abs"
  echo "phase_err_signed_deg = $&phase_signed"
  * curves for the datasheet
  let phase_error = wrapped
  set wr_singlescale
  set wr_vecnames
  wrdata ac.dat gain phase_error
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
