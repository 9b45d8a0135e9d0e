# Auto-reference

sb_ref is a low-pass from IN to REF: a res_high_po 0.35 by 1100 um from IN to REF and a MIM capacitor 90 by 90 um from REF to VSS. When the REF pin is left undriven, REF follows IN's DC level, so the mixer's DC offset no longer moves the gain. When REF is driven, the resistor only loads IN. The model bench reads the pair at each corner:

| | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|
| resistance (kOhm) | 1095 | 1181 | 1263 | 965 | 1221 |
| capacitance (pF) | 16.3 | 18.2 | 18.2 | 14.5 | 18.2 |
| corner (kHz) | 8.9 | 7.4 | 6.9 | 11.4 | 7.2 |

## Configuration

The mode's rows stand in signoff/autoref.toml, on the drawn core extracted, and its margin rows in signoff/autoref_margins.toml, on the schematic. The margins bench reads devices inside the core, which the extraction renumbers, so those rows cannot share the first configuration. Both include benches/reference_open.spice, which puts the harness's REF source behind 1e15 Ohm, and both carry the five locked corners unchanged.

Each row of the specification and each margin row is copied with its limit, figure and samples, and with `at = {vref = [0.88, 0.9, 0.92]}`. The harness drives IN from vref, so the row is judged at three DC levels of IN at each corner, and `at` takes the place of the corner's vref in the deck. The two supply-ripple rows are copied the same way. The imbalance row reads the tone bench's post, which prints the imbalance from the same window, so the tone transient runs once.

The headroom bench sweeps IN over the input's 50 mV peak at DC. An undriven REF follows such a sweep, which made it a common-mode sweep: the first run read 111 mV of VB headroom at sf_cold and 99.6 mV of composite margin at fs_hot. The sweep stands for the IF signal, which the low-pass does not follow, so the bench now holds REF where the operating point puts it and then sweeps. With REF driven, nothing changes: signoff/margins.toml gives the same figures as before.

The mode's own rows are these:

| row | bench | limit | what it judges |
|---|---|---|---|
| reference_step | reference_step | at most 100 us | the differential output within 2 mV of its settled value after each 20 mV step of IN from 0.88 to 0.92 V and back, REF undriven |
| reference_if_gain | reference_if | at most 0.1 dB | the gain of a 2 MHz IF with REF undriven against REF driven at the same IN level, from one deck |
| reference_if_phase | reference_if | at most 0.5 deg | the differential output's phase, as above |
| wake | power_down | at most 100 us | the power-down deck's wake figure with REF undriven |
| reference_load_gain | reference_load | at most 0.05 dB | in signoff/speedbalun.toml, REF driven: the gain at 1 MHz against the same circuit with sb_ref's resistor body opened and its poly capacitance at IN removed |
| reference_load_noise | reference_load | at most 0.2 nV/rtHz | as above, for the input noise at 10 MHz; the bench prints no figure unless the resistor makes noise in .noise |

## Results

The rows of signoff/autoref.toml come from `signoff run signoff/autoref.toml` on the design of commit 201854c on 2026-12-25, which ends in SIGNOFF OPEN with the rows of signoff/pending. Each cell gives IN at 0.88, 0.90 and 0.92 V. The offset, tone and imbalance rows print no table row when a level gives no figure, so theirs are read from each run's log.

| row | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|
| gain | 4.5 to 7.5 | 5.91 / 6.05 / 6.19 | 5.49 / 5.6 / 5.71 | 6.23 / 6.38 / 6.52 | 6.06 / 6.3 / 6.51 | 5.56 / 5.65 / 5.74 |
| bandwidth | at least 50 | 100 / 101 / 101 | 92.7 / 92.8 / 92.9 | 87.1 / 87.3 / 87.5 | 101 / 102 / 103 | 93.3 / 93.5 / 93.6 |
| phase_error | at most 3 | 0.92 / 0.964 / 0.996 | 1 / 1.07 / 1.12 | 0.939 / 0.971 / 0.995 | 0.717 / 0.809 / 0.876 | 1.04 / 1.07 / 1.1 |
| noise | at most 15 | 11.1 / 11 / 10.9 | 10.7 / 10.6 / 10.5 | 10.3 / 10.2 / 10.1 | 11.8 / 11.6 / 11.4 | 10.7 / 10.6 / 10.5 |
| offset_sigma | at most 4 | 5.29 / 5.69 / 6.17 |  |  |  |  |
| supply_current | at most 3 | 3.2 / 3.24 / 3.29 |  |  |  |  |
| cm_loop_phase_margin | at least 55 | 95 / 95 / 95 | 94.6 / 94.6 / 94.6 | 96 / 96 / 96 | 93.8 / 93.8 / 93.8 | 95.6 / 95.6 / 95.6 |
| vb_loop_phase_margin | at least 55 | 63.6 / 63.8 / 64 | 65.8 / 66.6 / 67.4 | 63.1 / 63.2 / 63.3 | 64.8 / 65 / 65.1 | 69.3 / 70.2 / 71.2 |
| follower_loop_phase_margin | at least 55 | 66.5 / 66.5 / 66.5 | 72.6 / 72.6 / 72.6 | 72.6 / 72.6 / 72.6 | 63.2 / 63.2 / 63.1 | 73.3 / 73.3 / 73.3 |
| flipped_loop_phase_margin | at least 55 | 60.6 / 60.5 / 60.5 | 60.9 / 60.9 / 60.8 | 63.9 / 63.8 / 63.8 | 61.1 / 60.9 / 60.8 | 61.6 / 61.6 / 61.6 |
| startup | at most 2 | 5.05 / 5.25 / 5.44 | 3.92 / 4.23 / 4.51 | 4.81 / 5.02 / 5.22 | 5.33 / 5.51 / 5.67 | 4.67 / 4.89 / 4.65 |
| function_tt | 4.5 to 7.5 | 9.89 / 10.3 / 10.7 |  |  |  |  |
| model_noise | at most 15 | 0.81 / 0.821 / 0.839 | 0.864 / 0.869 / 0.877 | 0.785 / 0.797 / 0.807 | 0.749 / 0.782 / 0.814 | 0.882 / 0.888 / 0.893 |
| supply_ripple_1mhz | at most -60 | -49.1 / -48.9 / -48.8 | -49.9 / -49.8 / -49.7 | -50.5 / -50.4 / -50.2 | -47 / -46.8 / -46.6 | -50.8 / -50.7 / -50.6 |
| supply_ripple_20mhz | at most -40 | -44.3 / -44.1 / -44 | -43.6 / -43.5 / -43.3 | -44.2 / -44.1 / -43.9 | -44.8 / -44.5 / -44.3 | -43.2 / -43.1 / -42.9 |
| reference_step | at most 100 | 54.3 | 63.9 | 70.1 | 43.3 | 65.9 |
| wake | at most 100 | 59.1 | 70 | 81.4 | 50.1 | 68.2 |
| reference_if_gain | at most 0.1 | 6.67e-05 / 8.89e-05 / 0.000215 | 0.000334 / 6.99e-05 / 0.000127 | 0.000288 / 0.000188 / 0.000109 | 0.000189 / 5.46e-05 / 0.000236 | 0.000161 / 0.000229 / 0.000262 |
| reference_if_phase | at most 0.5 | 0.262 / 0.261 / 0.261 | 0.222 / 0.221 / 0.221 | 0.205 / 0.204 / 0.204 | 0.336 / 0.334 / 0.333 | 0.216 / 0.216 / 0.216 |
| offset (mV) | at most 3 | 151 / 162 / 174 | 122 / 132 / 142 | 174 / 188 / 202 | not alive | 152 / 163 / 174 |
| function, tone (dB) | 4.5 to 7.5 | 9.87 / 10.2 / not alive | 8.99 / 9.28 / 9.52 | 10.3 / 10.5 / 10.6 | not alive | 9.59 / 9.75 / 9.78 |
| imbalance (stretch, dB) | at most 0.2 | 0.84 / 0.89 / not alive | 1.04 / 1.13 / 1.24 | 0.86 / 0.90 / 0.94 | not alive | 1.39 / 1.52 / 1.61 |

The wake row runs at IN = 0.9 V only. The THD stretch row has no figure where the circuit is not alive and reads -9.5 to -16.4 dBc elsewhere, for the power-up cause below.

The margin rows come from `signoff run signoff/autoref_margins.toml` on the same design, which ends in SIGNOFF PASS (the figures equal those of a first run on an earlier tree):

| row (mV) | limit | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|---|
| composite_headroom | at least 100 | 386 / 403 / 420 | 554 / 571 / 587 | 421 / 438 / 455 | 107 / 124 / 141 | 628 / 645 / 662 |
| copy_headroom | at least 100 | 195 / 191 / 187 | 145 / 142 / 139 | 168 / 165 / 161 | 145 / 143 / 142 | 154 / 152 / 150 |
| sink_headroom | at least 100 | 195 / 215 / 235 | 173 / 193 / 212 | 227 / 247 / 267 | 142 / 162 / 182 | 235 / 254 / 274 |
| buffer_headroom | at least 100 | 203 / 202 / 201 | 182 / 181 / 180 | 224 / 223 / 221 | 157 / 155 / 153 | 241 / 240 / 240 |
| vb_headroom | at least 150 | 543 / 525 / 507 | 225 / 207 / 190 | 724 / 706 / 688 | 897 / 879 / 861 | 189 / 171 / 154 |

As the level plan expects, the VB headroom at sf_cold (154 mV at 0.92 V) and the composite margin at fs_hot (107 mV at 0.88 V) are the tightest.

With REF driven, `signoff sim signoff/speedbalun.toml reference_load` at the five corners gives a gain change of 0.0079, 0.0074, 0.0069, 0.0090 and 0.0071 dB and a noise change of 0.011, 0.010, 0.009, 0.013 and 0.010 nV/rtHz at tt, ss_cold, ff_cold, fs_hot and sf_cold. The resistor itself contributes 0.11 to 0.14 nV/rtHz at the input, which is about what 4kT/R gives through the 1 kOhm source.

## Power-up

Every row read from a transient within 12 us of the supply ramp misses with REF undriven: offset, offset_sigma, supply_current, startup, function_tt and function. The operating point at the start of such a transient has VDD at 0 V and IN at its level, so the followers whose gates sit at REF are strongly inverted with their sources at 0 V. As the supply comes up, their channels lose most of that charge, and it goes to the capacitor. REF then sits 100 to 126 mV above IN at the end of a 2 us ramp, and the low-pass takes 45 to 70 us to return it (a scratch deck at tt, fs_hot and sf_cold gave 64 mV at 10 us, 4 to 11 mV at 50 us and 0.1 to 1.2 mV at 100 us). While REF is that far off, the cell current is 1.5 to 2 times its value, the gain reads 9 to 10.6 dB and the offset 122 to 202 mV, and the start-up row reads 3.9 to 5.7 us. The rows read from an operating point hold, and so do the step and wake rows, whose windows are long enough for the low-pass.

The proposed fix is a transmission gate across sb_ref's resistor that is closed while PD is high and during start-up, and opens once the bias has settled. In a scratch deck, a gate held closed until 8 us left REF within 0.3 mV of IN at 12 us at tt and 0.12 mV at fs_hot, but 1.8 mV at sf_cold, where a standard-threshold gate is weak at mid-rail on 1.62 V. An NMOS alone, opened at 4.5 us, left 2.3 mV at tt, because the bias is still moving then. The gate must therefore be low-threshold or boosted, and must open after the bias settles but before the rows' windows, which begin 3.5 us after the ramp. If that does not fit, the specification has to say whether the mode's start-up may take the low-pass's settling, as its wake does.

## Attempt 1: a hold across the resistor

One attempt was made at both misses in a scratch copy of the tree, which still had the first cut's pull-downs on GM and GR; it is not in the design yet, because a change to the plan is reviewed before it is built. sb_ref took VDD, VDDF, PB and PD as ports and became:

| device | size | why |
|---|---|---|
| XR | res_high_po 0.35 x 240 um, about 240 kOhm | a quarter of the first value, so that the corner stays near 7 kHz with the larger capacitance; with REF driven the gain loses 0.04 dB at fs_hot against 0.05 |
| XC | MIM 100 x 100 um | |
| XCM | nfet_01v8_lvt 980/9 as a capacitor under the MIM, about 70 pF | the replica cell and XZF put about 200 nA per volt of ripple into REF; lvt, so it stays inverted at REF = 0.88 V at ss, -20 C |
| XTS, XTC, XTR | pfet_01v8_lvt 1/4 from PB into a 21 x 21 um MIM, reset by PD | a timer that starts when the bias comes up, since PB sits near VDD until then, and releases about 2 us later |
| XHP, XHN, XOP, XON | two inverters, the first 1 um long | HOLD and OPEN from the timer |
| XSN, XSP | nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 2/0.35 with its well on IN | REF shorted to IN while PD is high and until the timer releases; a standard pair is too weak at 0.9 V on 1.62 V |
| XBP | pfet_01v8 4/0.15 across VDDF's filter during the hold | VDDF lags the supply by about 1.5 us, and its drift moved REF by up to 1 mV after the release |

With REF open at the five corners and three levels (`signoff sim signoff/autoref.toml` on that copy, 2026-12-25): offset 0.006 to 0.37 mV, offset sigma 1.97 to 2.00 mV over 30 samples at tt, start-up 0 to 1.10 us, tone gain 5.47 to 6.48 dB, 1 MHz ripple -64.2 to -61.3 dB, 20 MHz ripple -62.4 to -54.9 dB, 2 MHz IF at most 0.0002 dB and 0.26 degrees, the 20 mV step 53.9 to 74.1 us and the wake 0.78 to 1.71 us, since REF no longer leaves IN in power-down. The imbalance stretch row read 0.205 dB at sf_cold with IN at 0.92 V. With REF driven (`signoff sim signoff/speedbalun.toml` of ac, noise, startup, reference_load, power_down, tone, cmloop, flipped and ripple on that copy), sb_ref's resistor moved the gain by 0.031 to 0.041 dB (limit 0.05, thin at fs_hot) and the noise by 0.039 to 0.059 nV/rtHz, the start-up read 0 to 0.81 us and the power-down current 2.03 uA at fs_hot; the other rows moved by at most 0.1 degrees and 0.04 dB, and the 1 MHz ripple at fs_hot by 0.8 dB to -89.4 dB. The timer releases 1.6 to 2.7 us after the bias comes up, 0.8 us or more before the tone bench's window, and its bypass of VDDF's filter belongs in sb_bias, which owns VDDF. The margins, the crossings, the timer's mismatch and mismatch beyond the offset sigma were not run. It waits for a review of the changed plan and for those runs before it is adopted.

## Supply ripple

With REF undriven, the 1 MHz ripple row reads -46.6 to -50.8 dB against -60 dB, which is finding 22 of the design review. The replica cell injects about 130 nA per volt of supply ripple into REF at 1 MHz, and the bias's flipped follower at REF about 40 nA. The main cell injects as much into IN, where the 1 kOhm source turns it into about 0.13 mV. At REF it meets the capacitor's 10 kOhm and becomes about 1.6 mV. About half of the replica's share comes through its follower's gate-drain capacitance from the cascode node, which follows VDDF, and VDDF carries -20 dB of the ripple at 1 MHz. Tying the core's VDDF pin to a clean source in a scratch deck gained only 4.5 dB. The 20 MHz row holds, at -43.0 to -44.8 dB. Those figures are from the design before the Z loop's compensation; on the present design, whose bias follower takes REF through a low-pass at its gate (note Z loop compensation, section Supply ripple with REF undriven), the rows read -53.0 to -48.0 dB at 1 MHz and -46.3 to -44.3 dB at 20 MHz.

A fix needs about 14 dB at fs_hot. More capacitance at REF does most of it. A MOS capacitor under the MIM adds about four times the MIM's capacitance in the same area. With the resistor cut to about a quarter, the corner and the step stay where they are, and the driven-REF gain change becomes about 0.03 dB, against 0.05. A quieter gate line for the cascodes of the three followers at REF and IN, filtered apart from VDDF, would give the rest. Neither has been simulated.

## Cost

A first run took 35 min 10 s on 3 cores, for 6260 core-seconds of simulation, or about 13 min on 8 cores; the run of the Results section took 21 min 24 s on 8 cores shared with another job of 3. The tone took 27 % of it, the THD 16 %, the offset with its 90 mismatch samples 13 %, the loop margins 9 % and the model 8 %. Reading the imbalance from the tone's post saved about 1700 core-seconds. The wake row adds about 130 and signoff/autoref_margins.toml about 130.
