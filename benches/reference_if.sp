reference_if: gain and phase of a 2 MHz IF with REF undriven against REF driven, at the same IN level
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref} ac 1
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
* REF undriven first, whatever the configuration's reference_open; its dc level is then IN's
alter @rref[resistance] = 1e15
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
  ac lin 1 2meg 2meg
  let differential = (v(outp) - v(outn))/v(ins)
  let split = 180/pi*(cph(v(outp)) - cph(v(outn))) - 180
  let open_db = db(differential)
  let open_phase = 180/pi*cph(differential)
  let open_split = split - 360*floor((split + 180)/360)

  * REF driven at the same level: the harness's source, which sits at IN's dc level
  alter @rref[resistance] = 1m
  op
  ac lin 1 2meg 2meg
  let differential = (v(outp) - v(outn))/v(ins)
  let split = 180/pi*(cph(v(outp)) - cph(v(outn))) - 180
  let driven_db = db(differential)
  let driven_phase = 180/pi*cph(differential)
  let driven_split = split - 360*floor((split + 180)/360)

  let gain_cost = ac1.open_db - driven_db
  let phase_cost = ac1.open_phase - driven_phase
  let phase_cost = phase_cost - 360*floor((phase_cost + 180)/360)
  let split_cost = ac1.open_split - driven_split
  let if_gain_db = abs(gain_cost)
  let if_phase_deg = abs(phase_cost)
  let if_split_deg = abs(split_cost)
  echo "gain_cost_signed_db = $&gain_cost"
  echo "phase_cost_signed_deg = $&phase_cost"
  echo "split_cost_signed_deg = $&split_cost"
  echo "if_gain_db = $&if_gain_db"
  echo "if_phase_deg = $&if_phase_deg"
  echo "if_split_deg = $&if_split_deg"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
