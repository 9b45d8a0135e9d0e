model block: sb_core with its bias, outputs held at the load level
.include header.spice
.include cells.spice

VDD VDD 0 {vdd}
VREF REF 0 {vref}
VIN INS 0 {vref} ac 1
RSOURCE INS IN 1k noisy=0
XBIAS VDD 0 REF NB PB NC VB VB PO VDDF 0 VDDM Z Z sb_bias
XCORE VDD 0 IN REF VB NB NC PB LP LN GM GM VDDF VDDM sb_core

* wire estimates of the top level
CVB VB 0 30f
CNB NB 0 40f
CPB PB 0 40f
CPO PO 0 20f
CNC NC 0 30f

* a copy of the main cell's bottom resistor pair at a known current, to read that cell's current
IREFB 0 NREFB 200u
XREFB1 NREFB 0 0 sky130_fd_pr__res_high_po w=5.73 l=17.44
XREFB2 NREFB 0 0 sky130_fd_pr__res_high_po w=5.73 l=17.44

* outputs held at the level the load gives them, currents read as voltages
VLP LP 0 @LEVEL@
VLN LN 0 @LEVEL@
HP DP 0 VLP 1k
HN DN 0 VLN 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* alive check
let bias_ua = 1e6*abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let cell_ua = 200*v(xcore.main_sb)/v(nrefb)
echo "bias_ua = $&bias_ua"
echo "cell_ua = $&cell_ua"
let alive = (bias_ua gt 5) & (bias_ua lt 20) & (cell_ua gt 130) & (cell_ua lt 460)
if alive
  let lp_dc_ua = 1e6*i(vlp)
  let ln_dc_ua = 1e6*i(vln)
  echo "lp_dc_ua = $&lp_dc_ua"
  echo "ln_dc_ua = $&ln_dc_ua"

  * both paths from the input
  ac dec 20 100k 1g
  wrdata core_paths.txt i(vlp) i(vln) v(xcore.main_inl) v(in)

  * output admittance at lp
  alter vin ac = 0
  alter vlp ac = 1
  ac dec 20 100k 1g
  wrdata core_output.txt i(vlp)
  alter vlp ac = 0
  alter vin ac = 1

  * noise at 10 MHz with each device's share
  noise v(dp,dn) vin lin 1 10meg 10meg 1
  echo "core_inoise = $&inoise_spectrum"
  echo "core_onoise = $&onoise_spectrum"
  print all > core_noise.txt

@SENSITIVITY@
else
  echo "no figure: the core or its bias is not alive"
end
.endc
.end
