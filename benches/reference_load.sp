reference_load: the gain at 1 MHz and the input noise at 10 MHz with sb_ref against the same circuit with its resistor removed, REF driven
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref} ac 1
XDUT VDD 0 IN REF VCM OUTP OUTN PD speedbalun
VPDIN PDIN 0 {vdd}

.control
set num_threads=1
* REF driven whatever the configuration's reference_open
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
  * with sb_ref, whose resistor's share of the input noise is read from the device list
  ac lin 1 1meg 1meg
  let gain = db((v(outp) - v(outn))/v(ins))
  set gain_with = "$&gain"
  noise v(outp,outn) vin lin 1 10meg 10meg 1
  let inoise_with = inoise_spectrum
  let resistor = onoise_r.xdut.xref.xr.rbody*inoise_spectrum/onoise_spectrum
  set inoise_with = "$&inoise_with"
  set resistor = "$&resistor"

  * without its resistor: body open, and the poly's capacitance at IN taken away too
  alter @r.xdut.xref.xr.rbody[resistance] = 1e15
  alter @c.xdut.xref.xr.xc0.c0[capacitance] = 0
  op
  ac lin 1 1meg 1meg
  let gain = db((v(outp) - v(outn))/v(ins))
  set gain_without = "$&gain"
  noise v(outp,outn) vin lin 1 10meg 10meg 1
  let inoise_without = inoise_spectrum
  set inoise_without = "$&inoise_without"

  let gain_with_db = $gain_with
  let gain_without_db = $gain_without
  let gain_shift = gain_with_db - gain_without_db
  let gain_shift_db = abs(gain_shift)
  let noise_with_nv = 1e9*$inoise_with
  let noise_without_nv = 1e9*$inoise_without
  let noise_rise_nv = noise_with_nv - noise_without_nv
  let noise_shift_nv = abs(noise_rise_nv)
  let resistor_nv = 1e9*$resistor
  echo "gain_with_db = $&gain_with_db"
  echo "gain_without_db = $&gain_without_db"
  echo "gain_shift_signed_db = $&gain_shift"
  echo "gain_shift_db = $&gain_shift_db"
  echo "noise_with_nv = $&noise_with_nv"
  echo "noise_without_nv = $&noise_without_nv"
  echo "resistor_nv = $&resistor_nv"
  * a resistor that makes no noise in .noise would pass the noise row unseen
  if resistor_nv gt 0
    echo "noise_rise_nv = $&noise_rise_nv"
    echo "noise_shift_nv = $&noise_shift_nv"
  else
    echo "no figure: sb_ref's resistor makes no noise in .noise"
  end
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
