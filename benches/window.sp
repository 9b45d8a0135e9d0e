window: the range of IN - REF over which the 1 MHz gain stays within the gain row's limits
.include ../ip/speedbalun.spice
.include harness.spice
VDD VDD 0 {vdd}
VIN INS 0 {vref} ac 1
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
  * the sweep lives in a plot of its own, with the offset as its scale
  set operating = $curplot
  setplot new
  set sweep = $curplot
  let reference = {$operating}.v(ref)
  let offset_mv = 15*vector(41) - 300
  let gain_db = 0*offset_mv
  setscale offset_mv
  let index = 0
  while index lt length(offset_mv)
    let level = reference + offset_mv[index]/1000
    alter vin dc = $&level
    op
    ac lin 1 1meg 1meg
    let point_db = db((v(outp) - v(outn))/v(ins))
    set point = $curplot
    setplot $sweep
    let gain_db[index] = {$point}.point_db
    let index = index + 1
  end
  set wr_singlescale
  set wr_vecnames
  wrdata window.dat gain_db

  * walk out from IN = REF to the first point outside 4.5 to 7.5 dB, and interpolate the crossing
  let last = length(offset_mv) - 1
  let middle = last/2
  let inside = (gain_db ge 4.5) & (gain_db le 7.5)
  if inside[middle]
    let index = middle
    while index gt 0
      if inside[index - 1] eq 0
        break
      end
      let index = index - 1
    end
    if index eq 0
      echo "the window reaches the sweep end below REF"
      let window_low_mv = offset_mv[0]
    else
      let limit = 4.5 + 3*(gain_db[index - 1] gt 7.5)
      let window_low_mv = offset_mv[index] - 15*(gain_db[index] - limit)/(gain_db[index] - gain_db[index - 1])
    end
    let index = middle
    while index lt last
      if inside[index + 1] eq 0
        break
      end
      let index = index + 1
    end
    if index eq last
      echo "the window reaches the sweep end above REF"
      let window_high_mv = offset_mv[last]
    else
      let limit = 4.5 + 3*(gain_db[index + 1] gt 7.5)
      let window_high_mv = offset_mv[index] + 15*(gain_db[index] - limit)/(gain_db[index] - gain_db[index + 1])
    end
    echo "window_low_mv = $&window_low_mv"
    echo "window_high_mv = $&window_high_mv"
  else
    echo "no figure: the gain at IN = REF lies outside 4.5 to 7.5 dB"
  end
else
  echo "no figure: the circuit is not alive"
end
.endc
.end
