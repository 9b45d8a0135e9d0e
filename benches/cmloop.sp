cmloop: phase margins of the common-mode loop (FB to VCMX), the VB loop (driver to replica gate) and the VCMX follower's local loop
.include ../ip/speedbalun.spice
.include open_loops.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN FB VCMX VBD VBR SHUNT GM GM Z Z PD speedbalun_open
VPDIN PDIN 0 {vdd}
* middlebrook's double injection: a voltage run, then a current run
VPCM VCMX FB dc 0 ac 0
IPCM 0 VCMX dc 0 ac 0
VPVB VBR VBD dc 0 ac 0
IPVB 0 VBR dc 0 ac 0
VPSH FB SHUNT dc 0 ac 0
IPSH 0 FB dc 0 ac 0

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
  * six runs: voltage and current injection in each loop
  alter @vpcm[acmag] = 1
  ac dec 50 1k 10g
  let voltage_gain = -v(fb)/v(vcmx)
  alter @vpcm[acmag] = 0
  alter @ipcm[acmag] = 1
  ac dec 50 1k 10g
  let current_gain = i(vpcm)/(1 - i(vpcm))
  alter @ipcm[acmag] = 0
  alter @vpvb[acmag] = 1
  ac dec 50 1k 10g
  let voltage_gain = -v(vbd)/v(vbr)
  alter @vpvb[acmag] = 0
  alter @ipvb[acmag] = 1
  ac dec 50 1k 10g
  let current_gain = i(vpvb)/(1 - i(vpvb))
  alter @ipvb[acmag] = 0
  alter @vpsh[acmag] = 1
  ac dec 50 1k 10g
  let voltage_gain = -v(shunt)/v(fb)
  alter @vpsh[acmag] = 0
  alter @ipsh[acmag] = 1
  ac dec 50 1k 10g
  let current_gain = i(vpsh)/(1 - i(vpsh))
  let cm_loop = (ac1.voltage_gain*ac2.current_gain - 1)/(ac1.voltage_gain + ac2.current_gain + 2)
  let vb_loop = (ac3.voltage_gain*ac4.current_gain - 1)/(ac3.voltage_gain + ac4.current_gain + 2)
  let follower_loop = (ac5.voltage_gain*current_gain - 1)/(ac5.voltage_gain + current_gain + 2)

  let cm_db = db(cm_loop)
  let cm_phase = 180/pi*cph(cm_loop)
  meas ac cm_low_phase find cm_phase at=1k
  meas ac cm_crossover when cm_db=0 fall=1
  meas ac cm_crossing_phase find cm_phase at=cm_crossover
  let vb_db = db(vb_loop)
  let vb_phase = 180/pi*cph(vb_loop)
  meas ac vb_low_phase find vb_phase at=1k
  meas ac vb_crossover when vb_db=0 fall=1
  meas ac vb_crossing_phase find vb_phase at=vb_crossover
  let follower_db = db(follower_loop)
  let follower_phase = 180/pi*cph(follower_loop)
  meas ac follower_low_phase find follower_phase at=1k
  meas ac follower_crossover when follower_db=0 fall=1
  meas ac follower_crossing_phase find follower_phase at=follower_crossover

  * a loop whose low-frequency phase is not near zero is no negative feedback, so it gets no margin
  if abs(cm_low_phase) lt 90
    let pm_deg = 180 + cm_crossing_phase
    let ugf_mhz = cm_crossover/1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  else
    echo "no figure: common-mode loop phase at low frequency is $&cm_low_phase"
  end
  if abs(vb_low_phase) lt 90
    let vb_pm_deg = 180 + vb_crossing_phase
    let vb_ugf_mhz = vb_crossover/1e6
    echo "vb_pm_deg = $&vb_pm_deg"
    echo "vb_ugf_mhz = $&vb_ugf_mhz"
  else
    echo "no figure: VB loop phase at low frequency is $&vb_low_phase"
  end
  if abs(follower_low_phase) lt 90
    let follower_pm_deg = 180 + follower_crossing_phase
    let follower_ugf_mhz = follower_crossover/1e6
    echo "follower_pm_deg = $&follower_pm_deg"
    echo "follower_ugf_mhz = $&follower_ugf_mhz"
  else
    echo "no figure: follower loop phase at low frequency is $&follower_low_phase"
  end
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
