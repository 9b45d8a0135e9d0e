model reference: the whole circuit's gain, phase error and input noise
.include header.spice
.include cells.spice
.include top.spice

VDD VDD 0 {vdd}
* REF driven, or behind 1e15 ohm and then following IN through sb_ref
VREF REFD 0 {vref}
RREF REFD REF @REFERENCE@ noisy=0
* the operating point starts REF at IN's level: where gmin and source stepping fail, ngspice's transient op
* stops before sb_ref's 16 us low-pass settles, and gives REF some 0.2 V low with the cells starved
.nodeset v(ref)={vref}
VCM VCM 0 {vcm}
VIN INS 0 {vref} ac 1
* noisy=0 so that .noise leaves out the source, as the noise row asks
RSOURCE INS IN 1k noisy=0
CLOADP OUTP 0 0.5p
RLOADP OUTP 0 20k
CLOADN OUTN 0 0.5p
RLOADN OUTN 0 20k
IREFB 0 NREFB 200u
XREFB1 NREFB 0 0 sky130_fd_pr__res_high_po w=5.73 l=17.44
XREFB2 NREFB 0 0 sky130_fd_pr__res_high_po w=5.73 l=17.44
XDUT VDD 0 IN REF VCM OUTP OUTN 0 speedbalun

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
  ac dec 20 100k 1g
  wrdata circuit_paths.txt v(outp) v(outn) v(ins)
  noise v(outp,outn) vin lin 1 10meg 10meg
  echo "circuit_inoise = $&inoise_spectrum"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
