bias_supply: main cell and bias currents against the supply, swept from 1.62 to 1.98 V at the corner's process and temperature
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref}
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
op

* alive check at the corner's own supply
let bias_ua = 1e6*abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell_ua = 200*v(xdut.xcore.main_sb)/v(nrefb)
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
echo "cm_error_mv = $&cm_error_mv"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460) & (abs(cm_error_mv) lt 50)

if alive
  save v(xdut.xcore.main_sb) v(nrefb) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  dc VDD 1.62 1.98 0.02
  let cell = 200*v(xdut.xcore.main_sb)/v(nrefb)
  let bias = 1e6*abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
  * spread over the sweep, as a share of its lowest value
  let cell_change_pct = 100*(vecmax(cell) - vecmin(cell))/vecmin(cell)
  let bias_change_pct = 100*(vecmax(bias) - vecmin(bias))/vecmin(bias)
  let cell_low_ua = cell[0]
  let cell_high_ua = cell[length(cell) - 1]
  echo "cell_low_ua = $&cell_low_ua"
  echo "cell_high_ua = $&cell_high_ua"
  echo "cell_change_pct = $&cell_change_pct"
  echo "bias_change_pct = $&bias_change_pct"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
