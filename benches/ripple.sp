ripple: differential output per volt of supply ripple, REF driven, IN at dc through its source
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd} ac 1
VIN INS 0 {vref}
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
  ac dec 20 10k 100meg
  let ripple = db(v(outp) - v(outn))
  let common = db((v(outp) + v(outn))/2)
  meas ac ripple_1mhz find ripple at=1e6
  meas ac ripple_20mhz find ripple at=20e6
  meas ac common_20mhz find common at=20e6
  let ripple_1mhz_db = ripple_1mhz
  let ripple_20mhz_db = ripple_20mhz
  let common_20mhz_db = common_20mhz
  echo "ripple_1mhz_db = $&ripple_1mhz_db"
  echo "ripple_20mhz_db = $&ripple_20mhz_db"
  echo "common_20mhz_db = $&common_20mhz_db"
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
