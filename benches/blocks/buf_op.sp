sb_buf level shift, gain, bandwidth, margins and noise
.include ../../ip/sb_buf.spice

Vsup VDD 0 {vdd}
Vbuf VDD VDDB 0

.include bias_lines.spice

* load node mimic, source resistor kept out of the noise
Vin INS 0 dc 0.8 ac 1
Rin INS IN 1k noisy=0

xb VDDB 0 IN OUT NB PO sb_buf
Cload OUT 0 0.5p
Rload OUT 0 20k

.control
set num_threads=1
save onoise_spectrum v(vdd) v(in) v(out) v(xb.mid) v(xb.sc) @m.xb.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xb.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat] i(vbuf)
dc vin 0.3 1.5 0.002
let vdsat_sink = @m.xb.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_source = abs(@m.xb.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsd_source = v(xb.sc) - v(out)
meas dc in_for_out when v(out)=0.8
if in_for_out > 0.3 and in_for_out < 1.5
  let in_low = in_for_out - 0.15
  let in_high = in_for_out + 0.15
  meas dc mid_low find v(xb.mid) at=$&in_low
  meas dc vdsat_low find vdsat_sink at=$&in_low
  meas dc vsd_high find vsd_source at=$&in_high
  meas dc vdsat_high find vdsat_source at=$&in_high
  let sink_margin_mv = (mid_low - vdsat_low) * 1000
  let source_margin_mv = (vsd_high - vdsat_high) * 1000
  let shift_mv = (in_for_out - 0.8) * 1000
  echo "in_level_v = $&in_for_out"
  echo "shift_mv = $&shift_mv"
  echo "sink_margin_mv = $&sink_margin_mv"
  echo "source_margin_mv = $&source_margin_mv"

  alter vin dc = $&in_for_out
  op
  let idd_ua = abs(i(vbuf)) * 1e6
  let mid_v = v(xb.mid)
  let out_v = v(out)
  echo "mid_v = $&mid_v"
  echo "out_v = $&out_v"
  echo "idd_ua = $&idd_ua"

  ac dec 40 100k 10g
  let gain = abs(v(out) / v(in))
  meas ac gain_1m find gain at=1meg
  let gain_3db = gain_1m / sqrt(2)
  meas ac bw when gain=$&gain_3db fall=1
  let bw_mhz = bw / 1e6
  echo "gain_1m = $&gain_1m"
  echo "bw_mhz = $&bw_mhz"

  noise v(out) vin lin 1 10meg 10meg
  let vn_out_nv = mean(onoise_spectrum) * 1e9
  echo "vn_out_nv = $&vn_out_nv"
end
.endc
.end
