burst: an OOK wake-up burst at a 10 MHz IF through the whole circuit from power-up
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 pwl(0 0 2u {vdd})
* bits of 0.5 us from 5 us on: 1011001101, with 20 ns edges on the envelope
VENVELOPE ENVELOPE 0 pwl(0 0 5u 0 5.02u 1 5.5u 1 5.52u 0 6u 0 6.02u 1 7u 1 7.02u 0 8u 0 8.02u 1 9u 1 9.02u 0 9.5u 0 9.52u 1 10u 1)
BIN INS 0 v = {vref} + 50m*v(envelope)*sin(2*pi*10e6*(time - 5u))
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
save v(in) v(outp) v(outn) v(vcm) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xcore.main_sb) v(nrefb)
tran 0.5n 10u 0 0.5n

* alive check over the burst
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
  write burst.raw v(in) v(outp) v(outn)
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
