sb_load common-mode loop gain, loop broken between FB and VCMX
.include ../../ip/sb_load.spice
.include ../../ip/sb_buf.spice

Vsup VDD 0 {vdd}
Vcm VCM 0 {vcm}

.include bias_lines.spice

* core copies, 5 uA net common-mode imbalance
Ipsrc VDD LP 203u
Ipsnk LP 0 200u
Insrc VDD LN 200u
Insnk LN 0 198u
* cascode drains of the core
Clp LP 0 0.3p
Cln LN 0 0.3p

* middlebrook probe, voltage in series and current into the driver side
Vprobe FB VCMX dc 0 ac 1
Iprobe 0 FB dc 0 ac 0

xload VDD 0 LP LN OUTP OUTN VCM NB PB VCMX FB FB 0 sb_load
xbufp VDD 0 LP OUTP NB PO sb_buf
xbufn VDD 0 LN OUTN NB PO sb_buf
Cop OUTP 0 0.5p
Rop OUTP 0 20k
Con OUTN 0 0.5p
Ron OUTN 0 20k

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(fb) v(vcmx) i(vprobe)
op
let cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
if abs(cm_error_mv) < 50
  ac dec 40 100k 2g
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100k 2g

  * voltage ratio from the first run, current ratio from the second
  let tv = -ac1.v(fb) / ac1.v(vcmx)
  let ti = (1 - ac2.i(vprobe)) / ac2.i(vprobe)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = cph(loop) * 180 / pi
  let loop_dc_db = 20 * log10(loop_mag[0])
  meas ac ugf when loop_mag=1 fall=1
  if ugf > 1e5
    meas ac phase_at_ugf find loop_phase at=$&ugf
    let pm_deg = 180 + phase_at_ugf
    let ugf_mhz = ugf / 1e6
    echo "loop_dc_db = $&loop_dc_db"
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm_deg"
  end
end
.endc
.end
