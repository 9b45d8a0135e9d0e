model block: sb_load with both buffers and the filter inputs, driven by differential current
.include header.spice
.include cells.spice

VDD VDD 0 {vdd}
VREF REF 0 {vref}
VCM VCM 0 {vcm}
XBIAS VDD 0 REF NB PB NC VB VB PO VDDF 0 VDDM Z Z sb_bias
XLOAD VDD 0 LP LN OUTP OUTN VCM NB PB VCMX VCMX VCMX 0 sb_load
XBUFP VDD 0 LP OUTP NB PO sb_buf
XBUFN VDD 0 LN OUTN NB PO sb_buf

* wire estimates of the top level
CLP LP 0 20f
CLN LN 0 20f
COUTP OUTP 0 15f
COUTN OUTN 0 15f
CVCMX VCMX 0 15f
CVB VB 0 30f
CNB NB 0 40f
CPB PB 0 40f
CPO PO 0 20f
CNC NC 0 30f

* filter inputs
CLOADP OUTP 0 0.5p
RLOADP OUTP 0 20k
CLOADN OUTN 0 0.5p
RLOADN OUTN 0 20k

* the core's place, differential signal current only
IP 0 LP dc 0 ac 1
IN LN 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
echo "cm_error_mv = $&cm_error_mv"
if abs(cm_error_mv) lt 50
  let level_v = (v(lp) + v(ln))/2
  echo "level_v = $&level_v"
  let load_head = @r.xload.xrp.rhead[resistance]
  let load_body = @r.xload.xrp.rbody[resistance]
  echo "load_head = $&load_head"
  echo "load_body = $&load_body"

  ac dec 20 100k 1g
  wrdata load_paths.txt v(lp) v(ln) v(outp) v(outn)

  noise v(lp,ln) ip lin 1 10meg 10meg 1
  echo "load_onoise = $&onoise_spectrum"
  print all > load_noise.txt
else
  echo "no figure: the load's common mode is not held"
end
.endc
.end
