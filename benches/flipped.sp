flipped: phase margin of the flipped-follower loop at B, estimated from its step response
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN speedbalun
* the loop closes inside sb_gm, so a small current step into the main cell's B stands in for a probe
ISTEP 0 xdut.xcore.xmain.b pwl(0 0 20n 0 20.1n 5u)

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xdut.xcore.gm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xmain.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.01n 60n 0 0.01n

* alive check before the step
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = abs(@m.xdut.xcore.xmain.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
let common = (v(outp) + v(outn))/2 - v(vcm)
meas tran bias_end avg bias from=10n to=20n
meas tran cell_end avg cell from=10n to=20n
meas tran cm_end avg common from=10n to=20n
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 100) & (cell_ua lt 400) & (abs(cm_error_mv) lt 50)

if alive
  let gate = v(xdut.xcore.gm)
  meas tran before avg gate from=15n to=20n
  meas tran after avg gate from=50n to=60n
  meas tran highest max gate from=20n to=50n
  let overshoot = (highest - after)/(after - before)
  * second-order estimate: damping from the overshoot, then the margin of a two-pole loop with that damping
  * without overshoot the damping is at least 1, so 76.3 degrees is printed as a lower bound
  if overshoot gt 1e-3
    let logarithm = ln(overshoot)
    let damping = -logarithm/sqrt(pi^2 + logarithm^2)
  else
    let damping = 1
  end
  let pm_deg = 180/pi*atan(2*damping/sqrt(sqrt(1 + 4*damping^4) - 2*damping^2))
  let overshoot_pct = 100*overshoot
  echo "overshoot_pct = $&overshoot_pct"
  echo "pm_deg = $&pm_deg"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
