sb_bias start-up from a 10 us supply ramp
.include ../../ip/sb_bias.spice
.include ../../ip/sb_gm.spice

* supply ramp
Vsup VDD 0 pwl(0 0 10u {vdd})
Vref REF 0 {vref}

* flipped-follower sizes that sb_gm leaves open, at the values the replica is a quarter of
.param wb=100 lb=0.5 wh=30 wi=60

xbias VDD 0 REF NB PB NC PC VB sb_bias
x1 VDD 0 REF VB NB NC PB G1 sb_gm
x2 VDD 0 REF VB NB NC PB G2 sb_gm

* the settled cell current must lie in 100 to 400 uA, or no figure is printed
.control
set num_threads=1
save @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[id] v(vb) v(nb)
tran 5n 20u
let icell = @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[id]
let last = length(time) - 1
let ifinal = icell[last]
let cell_final_ua = ifinal * 1e6
if cell_final_ua > 100 and cell_final_ua < 400
  echo "cell_final_ua = $&cell_final_ua"
  let err = abs(icell - ifinal) - 0.1 * ifinal
  meas tran tout when err=0 cross=last
  let settle_us = (tout - 10e-6) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
.endc
.end
