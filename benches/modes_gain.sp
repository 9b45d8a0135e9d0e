modes_gain: the differential gain from 100 Hz to 100 MHz with REF driven and with REF undriven, for the datasheet
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref} ac 1
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* REF driven first, whatever the configuration's reference_open
alter @rref[resistance] = 1m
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
  ac dec 20 100 100meg
  let driven_db = db((v(outp) - v(outn))/v(ins))
  meas ac driven_1mhz_db find driven_db at=1e6
  * REF undriven: it follows IN through sb_ref
  alter @rref[resistance] = 1e15
  op
  ac dec 20 100 100meg
  let open_db = db((v(outp) - v(outn))/v(ins))
  let driven_db = ac1.driven_db
  meas ac open_1khz_db find open_db at=1e3
  meas ac open_1mhz_db find open_db at=1e6
  * the frequency where the undriven gain is 3 dB below its value at 1 MHz
  let low = open_1mhz_db - 3
  meas ac open_corner_hz when open_db=low rise=1
  wrdata modes_gain.dat driven_db open_db
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
