flipped: phase margin of the main cell's flipped-follower loop, opened between the follower's drain and G
.include ../ip/speedbalun.spice
.include open_loops.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN VCMX VCMX VB VB VCMX GM HM Z Z PD speedbalun_open
VPDIN PDIN 0 {vdd}
* middlebrook's double injection, as in the cmloop bench
VPFL GM HM dc 0 ac 0
IPFL 0 GM dc 0 ac 0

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
  alter @vpfl[acmag] = 1
  ac dec 50 1k 10g
  let voltage_gain = -v(hm)/v(gm)
  alter @vpfl[acmag] = 0
  alter @ipfl[acmag] = 1
  ac dec 50 1k 10g
  let current_gain = i(vpfl)/(1 - i(vpfl))
  let loop = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac low_phase find loop_phase at=1k
  meas ac crossover when loop_db=0 fall=1
  meas ac crossing_phase find loop_phase at=crossover

  * a loop whose low-frequency phase is not near zero is no negative feedback, so it gets no margin
  if abs(low_phase) lt 90
    let pm_deg = 180 + crossing_phase
    let ugf_mhz = crossover/1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  else
    echo "no figure: flipped-follower loop phase at low frequency is $&low_phase"
  end
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
