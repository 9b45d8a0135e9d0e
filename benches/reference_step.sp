reference_step: settling of the differential output after 20 mV steps of IN's dc level, REF undriven
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
* IN's dc level from 0.88 V up to 0.92 V and back, in steps of 20 mV with 100 ns edges, 150 us apart
VIN INS 0 pwl(0 0.88 10u 0.88 10.1u 0.9 160u 0.9 160.1u 0.92 310u 0.92 310.1u 0.9 460u 0.9 460.1u 0.88 610u 0.88)
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
* REF undriven whatever the configuration's reference_open; the operating point holds it at IN's level
alter @rref[resistance] = 1e15
save v(in) v(ref) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 20n 610u 0 200n

* alive check before the first step
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let common = (v(outp) + v(outn))/2 - v(vcm)
meas tran bias_end avg bias from=5u to=10u
meas tran cell_end avg cell from=5u to=10u
meas tran cm_end avg common from=5u to=10u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  * each step: the settled value over the last 10 us of its window, then the last time the output lies 2 mV or more from it
  let differential = v(outp) - v(outn)
  let tracking = v(ref) - v(in)
  let settle = vector(4)
  let jump = vector(4)
  let left = vector(4)
  let index = 0
  foreach edge 10e-6 160e-6 310e-6 460e-6
    let edge = $edge
    let quiet = edge + 140e-6
    let end = edge + 150e-6
    meas tran settled avg differential from=$&quiet to=$&end
    meas tran residue avg tracking from=$&quiet to=$&end
    let window = (time gt edge) & (time lt end)
    let away = window & (abs(differential - settled) ge 2e-3)
    let settle[index] = vecmax(away*time) - edge
    let jump[index] = vecmax(window*abs(differential - settled))
    let left[index] = residue
    let index = index + 1
  end
  let settle_us = 1e6*vecmax(settle)
  let jump_mv = 1e3*vecmax(jump)
  let tracking_mv = 1e3*vecmax(abs(left))
  let up_us = 1e6*settle[0]
  let top_us = 1e6*settle[1]
  let down_us = 1e6*settle[2]
  let bottom_us = 1e6*settle[3]
  echo "up_us = $&up_us"
  echo "top_us = $&top_us"
  echo "down_us = $&down_us"
  echo "bottom_us = $&bottom_us"
  echo "jump_mv = $&jump_mv"
  echo "tracking_mv = $&tracking_mv"
  echo "settle_us = $&settle_us"
  * waveforms for the datasheet
  let differential_mv = 1e3*differential
  let tracking_error_mv = 1e3*tracking
  set wr_singlescale
  set wr_vecnames
  wrdata reference_step.dat differential_mv tracking_error_mv
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
