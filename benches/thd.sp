thd: a 5 MHz tone sized for 0.5 Vpp of differential output
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 pwl(0 0 2u {vdd})
VIN INS 0 sin({vref} 125m 5meg 5u)
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
save v(in) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 0.5n 7u 0 0.5n

* alive check over the analysed window
let bias = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell = 200e-6*v(xdut.xcore.main_sb)/v(nrefb)
let common = (v(outp) + v(outn))/2 - v(vcm)
meas tran bias_end avg bias from=6u to=7u
meas tran cell_end avg cell from=6u to=7u
meas tran cm_end avg common from=6u to=7u
let bias_ua = 1e6*bias_end
let cell_ua = 1e6*cell_end
let cm_error_mv = 1e3*cm_end
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

* the waveform is written only for a live circuit, so a dead one gives the post script nothing to read
if alive
  write thd.raw v(in) v(outp) v(outn)
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
