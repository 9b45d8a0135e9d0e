# Bias centring: VB from a constant-transconductance loop

The cells' composite current was set by copying the beta multiplier's current into a quarter-scale replica of one cell stack. The multiplier's NMOS-only condition does not see the composite's PMOS half or its body effect, so the gain spanned 5.00 to 6.86 dB over the locked corners and rose 0.40 to 0.80 dB from 1.62 to 1.98 V, and about eight mirror stages between the multiplier and the cells spread the cell current by 11.7 % (tt) and 14.3 % (sf_cold) over mismatch. VB now comes from a loop that holds the transconductance of a composite replica against a res_high_po as wide as the loads. No mirror lies between that loop and the cells. The multiplier still sets NB, NC, PB, PO and PC.

## The loop

| part | devices | what it does |
|---|---|---|
| unit composite | XCN1 800/1, XCP1 600/0.35 (half a cell) | NMOS gate on VBM, PMOS gate on Z, drain current I1 back to Z through R1 |
| wide composite | XCN2 2400/1, XCP2 1800/0.35 (K = 3) | PMOS gate at the top of R1, drain current I2 back to Z through R2 |
| R1, R2 | res_high_po 2.85 x 10.82 | the lift I1 R1; the width of the loads, so R_L / R1 tracks over the corners |
| Z | XZF 140/0.7 at REF with the drain shield XZD on VDDF, a folded current from NB, the shunt XZH | a flipped follower at the cells' follower density and drain voltage, so Z stays within 3 mV of the cells' INL while it takes I1 + I2 |
| amplifier | pfet_01v8 pair 200/2 on D1 and D2, 10 uA tail, mirror output | drives VB until I2 = I1 |
| XRVM | res_high_po 0.69 x 10, about 5 kOhm | isolates VB from the multiplier's gates at the signal frequency |
| start-up | a sense composite at a fortieth of a cell at VB and Z, a PB pull-up, XKI | pulls VB up after NB is up, until the sense carries about three quarters of its settled current; the comparator of whole unit fingers lets go in every sample (doc/notes/startup-release.md) |

With I2 = I1, I1 R1 equals the composite's gate-to-gate slope times UT ln K, so the unit's transconductance is ln K / R1 in weak inversion. The cells see the same VB and, through Z, the same PMOS gate level, so each carries about twice the unit's current at the unit's density, and gm R_L follows R_L / R1. The loop was reviewed before it was built (doc/design_review.rst, findings 34 to 38).

## Results

The figures come from `signoff run signoff/speedbalun.toml` at commit a0e51eb, on the drawn core extracted.

| corner | gain (dB) | gain change 1.62 to 1.98 V (dB) | cell current spread (%) | phase error (deg) | VB loop margin (deg) | start-up (us) |
|---|---|---|---|---|---|---|
| tt | 6.06 | 0.10 | 3.36 | 0.94 | 63.8 | 0 |
| ss_cold | 5.62 | 0.13 | 3.46 | 1.03 | 66.6 | 1.04 |
| ff_cold | 6.39 | 0.14 | 3.66 | 0.95 | 63.2 | 0 |
| fs_hot | 6.31 | 0.73 | 11.7 | 0.79 | 65.0 | 0 |
| sf_cold | 5.66 | 0.20 | 2.45 | 1.04 | 70.3 | 1.79 |

Over the rows' 30 fixed-seed samples the main cell current's sigma over mean is 2.0 % at tt and 2.1 % at sf_cold (11.7 and 14.3 % before), and the gain's sigma is 0.26 to 0.35 dB at the five corners. The gain's mean less and plus three sigma stays within 4.84 to 7.41 dB. The supply current is 2.84 mA at tt (2.66 mA before). At the forty crossings the nominal gain spans 5.62 to 7.23 dB (doc/notes/crossings.md).

## Faults met on the way

**K = 4 starved the unit's drain.** XCP1's drain sits at Z + I1 R1, so its drain voltage is VSG - I1 R1. At fs, 85 C, where VSG is lowest, that left 0.09 V, and the cells ran 4.67 to 5.8 times the unit's current in place of four. K = 2 left the ratio at 4.24 to 4.62 and the supply rise at 0.24 to 0.55 dB. K = 3 was kept.

**The start-up released too early.** A start-up that watched VB - Z tripped at 0.67 V on the extracted core at ss_cold, where the loop needs about 1.05 V, and the cell settled at 42 uA. The start-up now senses a tenth-scale composite. With the first release threshold (a twentieth of the settled current, against a fixed weak pull-up) and a 6 uA tail, the amplifier slewed VB the rest of the way for 2.6 us at ss_cold and 3.2 us at sf_cold, and XKI pulled VB up before Z was held, so the cell overshot to 300 uA. XKI now waits for NB, the pull-up is a PB copy (the sense current over the bias current is 0.31 to 0.36 at every corner, so the threshold tracks), and the tail went to 10 uA (9 uA now, for the VB loop's margin). At 60 % the comparator held XKI partly on and moved the settled current by up to 15 %. The threshold was meant to be about half the settled current; it came out at 69 to 82 % over the corners, and in some samples at ss_cold the small comparator's mismatch left XKI partly on. The comparator is now drawn of whole unit fingers and lets go at 63.5 to 89.2 % of it over 60 samples each at ss_cold and sf_cold (doc/notes/startup-release.md).

**The phase error rose to 2.6 degrees.** The main cell's S couples part of the signal onto VB through XMN, and the replica's current then cancels part of the two paths' phase difference. The multiplier's 1600 um of NMOS gate held VB still at 20 MHz. A 5 pF MIM capacitor on VB made it worse (4.4 degrees). About 5 kOhm in XRVM between VB and the multiplier's gates brought it to 1.0 to 1.3 degrees, and 0.79 to 1.04 with the multiplier doubled. 10 kOhm took the VB loop to 56.6 degrees at tt, and 30 kOhm to 45.

## Start-up beyond the row

The startup row takes a 10 us ramp at the nominal corners. Outside CI, on the design of commit a0e51eb (`signoff sim`, scratch copies of the startup deck for the other ramps):

| case | ss_cold (us) | sf_cold (us) |
|---|---|---|
| 10 us ramp, the row | 1.04 | 1.79 |
| 1 us ramp | 2.25 | 2.91 |
| 100 us ramp | 0 | 0 |
| 10 us ramp, 30 mismatch samples | not run | 1.33 to 2.48, 6 above 2 |

Before the bias change the 1 us ramp took 2.16 and 2.29 us. After the start-up releases, the amplifier slews VB the rest of the way on its 9 uA tail, a PB copy, so a sample whose beta multiplier runs low is slow. A 12 uA tail took the VB loop to 55.0 degrees at ss, -20 C, 1.98 V, low passives, so the tail was not raised. The mismatch case stands in signoff/pending.

## The drain room at fs_hot

The first cut's unit still has only about 0.12 V of drain room at fs, 85 C, 1.62 V, so at fs_hot the cell current falls 11.7 % and the gain 0.73 dB from 1.62 to 1.98 V. At the other four corners the same starved unit lowers the cell current by 2.4 to 3.7 % as VDD rises, which offsets the core's PMOS copies, whose output conductance falls with VDD (0.20 to 0.49 dB of the gain's rise). Three attempts at the drain room were made in scratch copies and recorded here. Each mended fs_hot and lost a row that the first cut holds, so the first cut stays and gain_supply and cell_current_supply stand in signoff/pending.

| attempt | what | fs_hot | what it lost |
|---|---|---|---|
| 1 | the unit's drain on a quarter-scale copy of the cells' bottom, its current copied back into R1 through an NMOS and a cascoded PMOS mirror, K = 4 | cell/unit ratio 3.92 (4.11 to 3.92 over the corners), drain room 0.24 V | gain change 0.20 to 0.49 dB at every corner (the core's slope, no longer offset); cell current sigma 4.43 % at sf_cold (3.65 % with copies four times the area); VB loop 52 to 55 degrees; a latch with VB at VDD once the copy saturates, held off by a guard |
| 2 | the lift split between the drains and a resistor between the wide composite's sources | -3.5 %, -0.07 dB | the wide PMOS's body effect differs from the unit's: gain change +0.34 to +0.58 dB, cell current 20 % lower |
| 3 | the wide composite as a diode over its own lift resistor, the amplifier on a tap of it, its sinks cascoded, and about 1.1 MOhm from VDD into D1 | -4.9 %, -0.17 dB; both supply rows met at all five corners | nominal gains 4.68 to 5.51 dB, a spread of 0.83 dB that no R1 fits into 5.6 to 6.4 dB |

With its room restored, the unit no longer lifts fs_hot, and fs_hot sits about 0.6 dB below tt. Z's error at hot (1.1 to 2.6 mV below INL at fs_hot) is the first suspect. A cascode on the core's PMOS copies, which removes their part of the supply slope, is the route that lets the unit have its room without leaning on it.

## Where the cell current's spread comes from

A per-group run on the schematic at sf_cold (30 samples, mult = 1e6 on each group in a scratch copy) on the design of commit f2fbbba, whose multiplier composites were half today's size (unit 400/1 and 300/0.35, R1 22.9 um), gives each group's share of the main cell current's variance. With every group's mismatch in, the sigma is 4.57 uA on about 186 uA.

| group | sigma with its mismatch removed (uA) | share of the variance |
|---|---|---|
| the four multiplier composites | 2.13 | 78 % |
| the amplifier | 4.30 | 11 % |
| the cells' own devices | 4.36 | 9 % |
| R1 and R2 | 4.41 | 7 % |
| the Z follower | 4.51 | 3 % |
| the rest of sb_bias | 4.53 | 2 % |
| the core's copies and mirrors | 4.57 | 0 |

The unit composite's offset enters the lift I1 R1 and the cells' gate drive both, so the multiplier's composites carry most of it. On that design, 200 samples of `make mismatch` gave a cell current sigma over mean of 2.62 % at sf_cold and 2.21 % at fs_hot, so the 30-sample row (2.32 % at sf_cold) sat on a budget that 200 samples missed. The composites were then doubled at the same density and K, with R1 and R2 at 10.82 um, not half of 22.9, because the resistors' contact heads do not halve. That took the supply current from 2.76 to 2.84 mA at tt and raised the VB loop's margin by 3 to 5 degrees (not traced), and the cell current's sigma over 200 samples fell to 2.33 % at sf_cold and 2.08 % at fs_hot (`make mismatch` at commit a0e51eb, outside CI), where the gain's mean less and plus three sigma spans 4.91 to 7.29 dB. Removing the rest of sb_bias (the multiplier for NB, PB, PO and PC) barely moved the cell current but took the gain's sigma from 0.285 to 0.225 dB, so about 0.17 dB of the gain's spread comes through those lines and not through the cell current.
