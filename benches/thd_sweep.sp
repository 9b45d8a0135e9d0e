thd_sweep: a 5 MHz tone at six input amplitudes, each run from power-up as in the thd bench
.include ../ip/speedbalun.spice
.include harness.spice
.param amplitude_mv=125
VDD VDD 0 pwl(0 0 2u {vdd})
VIN INS 0 sin({vref} {amplitude_mv/1000} 5meg 5u)
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
* the same amplitudes stand in the post script's sweep, and each figure's name carries its amplitude
foreach level 25 50 75 100 125 150
  alterparam amplitude_mv = $level
  reset
  save v(in) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
  tran 0.5n 7u 0 0.5n

  * alive check over the analysed window
  let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
  let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
  let common = (v(outp) + v(outn))/2 - v(vcm)
  meas tran bias_end_{$level}mv avg bias from=6u to=7u
  meas tran cell_end_{$level}mv avg cell from=6u to=7u
  meas tran cm_end_{$level}mv avg common from=6u to=7u
  let bias_ua = 1e6*bias_end_{$level}mv
  let cell_ua = 1e6*cell_end_{$level}mv
  let cm_error_mv = 1e3*cm_end_{$level}mv
  echo "bias_ua_{$level}mv = $&bias_ua"
  echo "cell_ua_{$level}mv = $&cell_ua"
  echo "cm_error_mv_{$level}mv = $&cm_error_mv"
  let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

  * the waveform is written only for a live circuit, so a dead one gives the post script nothing to read
  if alive
    write thd_{$level}mv.raw v(in) v(outp) v(outn)
  else
    echo "no figure: the circuit is not alive at $level mV"
  end
end
.endc
.end
