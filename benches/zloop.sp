zloop: phase margin of the bias's z loop, the flipped follower at REF, opened between the shunt's drain and Z
.include ../ip/speedbalun.spice
.include open_loops.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN VCMX VCMX VB VB VCMX GM GM Z ZSHUNT PD speedbalun_open
VPDIN PDIN 0 {vdd}
* middlebrook's double injection, as in the cmloop bench
VPZ Z ZSHUNT dc 0 ac 0
IPZ 0 Z dc 0 ac 0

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
  alter @vpz[acmag] = 1
  ac dec 50 1k 10g
  let voltage_gain = -v(zshunt)/v(z)
  alter @vpz[acmag] = 0
  alter @ipz[acmag] = 1
  ac dec 50 1k 10g
  let current_gain = i(vpz)/(1 - i(vpz))
  let loop = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac low_phase find loop_phase at=1k
  meas ac low_db find loop_db at=1k
  meas ac crossover when loop_db=0 fall=1
  meas ac crossing_phase find loop_phase at=crossover

  * gain margin where the phase first passes -180 degrees, interpolated between points
  let points = length(loop_phase)
  let index = 1
  let found = 0
  while (index lt points) & (found eq 0)
    if loop_phase[index] lt -180
      let found = 1
    else
      let index = index + 1
    end
  end

  * a loop whose low-frequency phase is not near zero is no negative feedback, so it gets no margin
  if abs(low_phase) lt 90
    let pm_deg = 180 + crossing_phase
    let ugf_mhz = crossover/1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
    if found
      let share = (-180 - loop_phase[index - 1])/(loop_phase[index] - loop_phase[index - 1])
      let gm_db = -(loop_db[index - 1] + share*(loop_db[index] - loop_db[index - 1]))
      echo "gm_db = $&gm_db"
    else
      echo "no gain margin: the phase stays within -180 degrees up to 10 GHz"
    end
  else
    echo "no figure: z loop phase at low frequency is $&low_phase"
  end
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
