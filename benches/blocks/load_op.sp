sb_load operating point, output common mode, FB range and VCMX impedance
.include ../../ip/sb_load.spice
.include ../../ip/sb_buf.spice

Vsup VDD 0 {vdd}
Vload VDD VDDL 0
Vbuf VDD VDDB 0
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

* fb current probe, extra common-mode current and impedance drive at VCMX
Vfb FB VCMX 0
Icm 0 VCMX dc 0 ac 1

xload VDDL 0 LP LN OUTP OUTN VCM NB PB VCMX FB FB 0 sb_load
xbufp VDDB 0 LP OUTP NB PO sb_buf
xbufn VDDB 0 LN OUTN NB PO sb_buf
Cop OUTP 0 0.5p
Rop OUTP 0 20k
Con OUTN 0 0.5p
Ron OUTN 0 20k

.control
set num_threads=1
save onoise_spectrum onoise_r.xload.xrp.rbody onoise_r.xload.xrn.rbody v(outp) v(outn) v(vcm) v(fb) v(vcmx) v(lp) v(ln) v(xload.d2) i(vload) i(vfb) i(vbuf)
op
let ocm = (v(outp) + v(outn)) / 2
let cm_error_mv = (ocm - v(vcm)) * 1000
if abs(cm_error_mv) < 50
  let fb_v = v(fb)
  let lp_v = v(lp)
  let ln_v = v(ln)
  let fb_sink_ua = -i(vfb) * 1e6
  let idd_load_ua = abs(i(vload)) * 1e6
  let idd_buffers_ua = abs(i(vbuf)) * 1e6
  echo "cm_error_mv = $&cm_error_mv"
  echo "fb_v = $&fb_v"
  echo "lp_v = $&lp_v"
  echo "ln_v = $&ln_v"
  echo "fb_sink_ua = $&fb_sink_ua"
  echo "idd_load_ua = $&idd_load_ua"
  echo "idd_buffers_ua = $&idd_buffers_ua"

  dc icm -35u 35u 1u
  let cm_sweep_mv = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  let cm_error_35ua_mv = vecmax(cm_sweep_mv)
  echo "cm_error_35ua_mv = $&cm_error_35ua_mv"

  ac dec 20 1meg 1g
  let zmag = abs(v(vcmx))
  meas ac z_vcmx_20m find zmag at=20meg
  let zre = real(v(vcmx))
  let zim = imag(v(vcmx))
  meas ac z_re_20m find zre at=20meg
  meas ac z_im_20m find zim at=20meg
  let z_vcmx_20m_ohm = z_vcmx_20m
  let z_vcmx_re_ohm = z_re_20m
  let z_vcmx_im_ohm = z_im_20m
  echo "z_vcmx_20m_ohm = $&z_vcmx_20m_ohm"
  echo "z_vcmx_re_ohm = $&z_vcmx_re_ohm"
  echo "z_vcmx_im_ohm = $&z_vcmx_im_ohm"

  * load resistor noise must show at the outputs
  noise v(outp, outn) icm lin 1 10meg 10meg 1
  let vn_load_nv = sqrt(mean(onoise_r.xload.xrp.rbody)^2 + mean(onoise_r.xload.xrn.rbody)^2) * 1e9
  let vn_diff_out_nv = mean(onoise_spectrum) * 1e9
  if vn_load_nv > 0
    echo "vn_load_nv = $&vn_load_nv"
    echo "vn_diff_out_nv = $&vn_diff_out_nv"
  end
end
.endc
.end
