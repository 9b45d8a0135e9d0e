noise: input-referred noise density at 10 MHz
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
  noise v(outp,outn) vin lin 1 10meg 10meg
  let vn_in_nv = 1e9*inoise_spectrum
  let vn_out_nv = 1e9*onoise_spectrum
  echo "vn_in_nv = $&vn_in_nv"
  echo "vn_out_nv = $&vn_out_nv"
  * swept density for the datasheet, after the figures
  noise v(outp,outn) vin dec 10 100k 1g
  * a swept noise leaves its integral as the current plot, and the spectrum just before it
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata noise.dat inoise_spectrum onoise_spectrum
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
