# Start-up release over mismatch

The VB start-up in sb_bias injects current into VB through XKI while a sense composite (XKN, XKP) at VB and Z carries less than a set share of its settled current. A comparator sets that share: XKD, a copy of the sense current through the diode XKM, sinks from K1 against XKU, a PB copy. Once XKD wins, K1 falls, K2 rises to VDD through its weak pull-up (XKU3, XKU4), and XKI is off.

## Fault

XKD at 2/1 sinks two thirds of the sense current through XKM at 3/1, against XKU at 1/1, so the start-up lets go at about 80 % of the settled sense current at ss_cold and about 71 % at sf_cold (operating points of the comparator with K1 held at 0.7 V), not at half. These were minimum-area devices, and their mismatch is larger than the share that is left. In such a sample the comparator rests in its linear range, XKI stays partly on, and the start-up forms a second loop on VB, which takes VB from the VB amplifier and in some samples oscillates in the IF band. The startup row runs the nominal corners and the start-up over mismatch read only the bias current's settling, so no row saw it.

The startup_release bench (benches/startup_release.sp) runs 6 us from the operating point with a 10 mV supply step at 0.1 us, and reads K2 and the main cell's current over the last microsecond. The solver's operating point has the beta multiplier nearly off and the start-up half on in some samples; the circuit leaves that state within about 3 us, so the bench reads only the last microsecond. Its two rows in signoff/speedbalun.toml ask K2 within 10 % of VDD and a swing under 1 % in every one of 60 fixed-seed samples at ss_cold and at sf_cold. On the design before the Z follower's gate low-pass, `signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold` gave K2 50.3 % below VDD with a 1.01 % swing in sample 28 at ss_cold and 12.4 % below VDD in sample 8; the other 58 samples at ss_cold met both rows, and that run had not reached sf_cold when this note was written. The bench's first cut, which read the operating point itself and ran 3 us, gave K2 within 9.1 % of VDD at sf_cold. With the seed moved to 2 (`--seed 2`, first cut, outside the rows), 5 of 60 samples at ss_cold missed, up to 80.4 % below VDD, two of them with a swing of up to 9.1 %, and 1 of 60 at sf_cold.

## Attempts

| attempt | XKU | XKM | XKD | result |
|---|---|---|---|---|
| 1 | 1/1 | 3/1 | 4/1 | release near 41 %; K2 within 7.3 % of VDD in 117 of 120 samples of the bench's first cut, the other 3 read from the solver's half-off operating point, and the wake took 1.93 us at ss_cold and 2.40 us at sf_cold, against 2 |
| 2 | 4/4 | 6/2 | 4/2 | same ratios, sixteen times the area at XKU and four times at XKM and XKD; both rows met in 120 samples, but with the Z loop's compensation the operating point with REF open held the main cell at 44 uA at ff_cold (`.ci/run` on a clean clone of commit 8aebfba) |
| 3, first cut | 4/1, one finger | 6/2 | 16/2, two fingers | release at 59 % at ff_cold; the same 44 uA operating point |
| 3 | 4/1, four fingers | 6/2, six fingers | 16/2, sixteen fingers | release at 63 to 85 %; both rows met in 120 samples and at forty crossings, but the model's operating point with REF open at tt held the main cell at 67.7 uA |

Attempt 1 lowers the threshold. The injector then lets go before VB is near its settled level, the VB amplifier slews the rest, and the wake is slower.

Attempt 2 keeps the ratios and shrinks the comparator's mismatch. Its PB copy, 4 um long against the multiplier's 1 um devices, carries less than four 1/1 copies would, and the release fell to about half of the settled sense current. The VB and Z loops have a second operating point, which a release that low does not exclude. The first cut of attempt 3, whose release sat at 59 %, showed it plainly: at ff_cold with REF open the solver's gmin and source stepping failed, and its transient operating point left Z at 0.15 V, VB at 1.03 V and the main cell at 43.6 uA, with the sense composite at 68 % of its settled current and the injector off (a probe of `signoff sim signoff/autoref.toml ac --corner ff_cold --at vref=0.88`).

Attempt 3 keeps the first design's threshold and takes the area from whole fingers of one unit: XKU is four 1/1 PB fingers, and XKM and XKD are six and sixteen 1/2 fingers, so XKD sinks 8/3 of the sense current against four PB units, where the first design had 2/3 against one. The areas are four times the first design's at XKU and XKM and sixteen times at XKD. The share of the settled sense current at which the release falls, taken as the PB fingers' current over XKD's nominal ratio times the sense current at the operating points of the five corners (REF driven, `signoff sim signoff/speedbalun.toml ac`), is:

| | tt | ss_cold | ff_cold | fs_hot | sf_cold |
|---|---|---|---|---|---|
| first design (%) | 71.2 | 81.7 | 79.3 | 69.0 | 76.9 |
| attempt 3 (%) | 70.2 | 84.8 | 75.4 | 62.9 | 82.2 |

## Not mended

Attempt 3, on the design with the Z follower's gate low-pass (note Z loop compensation), met both rows in all 120 samples and at the forty crossings and held the other rows that the start-up moves. Runs on the schematic of the other blocks and the drawn core extracted, outside CI:

- `signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold -j 6`: K2 within 0.0038 % of VDD and the main cell's swing at most 0.00013 % in all 120 samples; sample 28 at ss_cold read 0.0037 %.
- the startup_release bench at the forty crossings of process, -20 and 85 C, 1.62 and 1.98 V and low and high passives, without mismatch, as temporary corners of a scratch copy of the limits file: K2 within 0.00077 % of VDD and a swing of at most 0.00033 %.
- `signoff sim signoff/speedbalun.toml cmloop startup power_down`: start-up 0 us at four corners and 0.57 us at sf_cold, wake 0.95 to 1.54 us, VB loop margin 62.8 to 70.1 degrees.
- `signoff sim signoff/speedbalun.toml startup --corner sf_cold --samples 30`: 0.29 to 0.76 us.
- `signoff sim signoff/autoref.toml ac`: all fifteen REF-open operating points alive.

The autoref configuration's model bench, though, which runs its own deck of the whole circuit, gave no figure at tt with IN at 0.88 V (`signoff sim signoff/autoref.toml model reference_step --corner tt,ff_cold`): the solver's stepping failed, and its transient operating point held the main cell at 67.7 uA, Z at 0.18 V and VB at 1.06 V, with the sense composite at about 73 % of its settled current. Attempt 3's release falls at 70.2 % at tt and 62.9 % at fs_hot, so the second operating point is not excluded there. The same bench on the design without attempt 3 gave its figures.

So the release has a narrow window at every corner: above the second operating point's share, about 68 % at ff_cold and 73 % at tt, and below the settled current by more than the comparator's mismatch. The first design's release, 69.0 to 81.7 % over the corners, also lies below the second operating point at tt and fs_hot; the solver finds the right operating point there, and the startup row's supply ramps reach it at every corner, but nothing in the start-up rules the other one out. A start-up that tells the two states apart by Z, which sits near 0.39 V in one and 0.15 to 0.18 V in the other, rather than by the sense current, which differs by only about a quarter, is the next step; it changes the start-up's structure and waits for review. Attempt 3 was taken out, and the comparator is as before.

On the design of commit b94d134, with the first comparator, `signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold -j 7` meets both rows: K2 at most 9.88 % below VDD (sample 36 at ss_cold) and 8.04 % (sample 23), every other sample within 0.52 %, and the main cell's swing at most 0.00013 %. The gate low-pass's two devices come before the start-up in the netlist, which moves the kit's mismatch draws, so each sample now draws other mismatch for the comparator (sample 28 at ss_cold reads 0.22 %). The comparator's margin is no larger than before, and two of the 60 samples at ss_cold sit within 2 % of the row. The rows stay and are met, so they have no pending entry; the unmended cause stands in signoff/pending as the project's row startup_release_margin.
