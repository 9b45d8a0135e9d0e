model block: one sb_buf at the load level with its filter input
.include header.spice
.include cells.spice

VDD VDD 0 {vdd}
VREF REF 0 {vref}
XBIAS VDD 0 REF NB PB NC VB VB PO VDDF 0 VDDM Z Z sb_bias
VIN INS 0 @LEVEL@ ac 1
RSOURCE INS IN 1k noisy=0
XBUF VDD 0 IN OUT NB PO sb_buf

* wire estimates of the top level
COUT OUT 0 15f
CNB NB 0 40f
CPO PO 0 20f

* filter input
CLOAD OUT 0 0.5p
RLOAD OUT 0 20k

.control
set num_threads=1
op
let out_v = v(out)
echo "out_v = $&out_v"
if out_v gt 0.4 and out_v lt 1.2
  noise v(out) vin lin 1 10meg 10meg 1
  echo "buffer_onoise = $&onoise_spectrum"
  echo "buffer_inoise = $&inoise_spectrum"
  print all > buffer_noise.txt

@SENSITIVITY@
else
  echo "no figure: the buffer output is out of range"
end
.endc
.end
