# Start-up release over mismatch

The VB start-up in sb_bias injects current into VB through XKI while a sense composite (XKN, XKP) at VB and Z carries less than a set share of its settled current. A comparator sets that share: XKD, a copy of the sense current through the diode XKM, sinks from K1 against XKU, a PB copy. Once XKD wins, K1 falls, K2 rises to VDD through its weak pull-up (XKU3, XKU4), and XKI is off.

## Fault

XKD at 2/1 sinks two thirds of the sense current through XKM at 3/1, against XKU at 1/1, so the start-up lets go at about 80 % of the settled sense current at ss_cold and about 71 % at sf_cold (operating points of the comparator with K1 held at 0.7 V), not at half. These were minimum-area devices, and their mismatch is larger than the share that is left. In such a sample the comparator rests in its linear range, XKI stays partly on, and the start-up forms a second loop on VB, which takes VB from the VB amplifier and in some samples oscillates in the IF band. The startup row runs the nominal corners and the start-up over mismatch read only the bias current's settling, so no row saw it.

The startup_release bench (benches/startup_release.sp) runs 6 us from the operating point with a 10 mV supply step at 0.1 us, and reads K2 and the main cell's current over the last microsecond. The solver's operating point has the beta multiplier nearly off and the start-up half on in some samples; the circuit leaves that state within about 3 us, so the bench reads only the last microsecond. Its two rows in signoff/speedbalun.toml ask K2 within 10 % of VDD and a swing under 1 % in every one of 60 fixed-seed samples at ss_cold and at sf_cold. On the design before the mend, `signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold` gave K2 50.3 % below VDD with a 1.01 % swing in sample 28 at ss_cold and 12.4 % below VDD in sample 8; the other 58 samples at ss_cold met both rows, and that run had not reached sf_cold when this note was written. The bench's first cut, which read the operating point itself and ran 3 us, gave K2 within 9.1 % of VDD at sf_cold. With the seed moved to 2 (`--seed 2`, first cut, outside the rows), 5 of 60 samples at ss_cold missed, up to 80.4 % below VDD, two of them with a swing of up to 9.1 %, and 1 of 60 at sf_cold.

## Attempts

| attempt | XKU | XKM | XKD | result |
|---|---|---|---|---|
| 1 | 1/1 | 3/1 | 4/1 | release near 41 %; K2 within 7.3 % of VDD in 117 of 120 samples of the bench's first cut, the other 3 read from the solver's half-off operating point, and the wake took 1.93 us at ss_cold and 2.40 us at sf_cold, against 2 |
| 2 | 4/4 | 6/2 | 4/2 | same ratios, sixteen times the area at XKU and four times at XKM and XKD; every row met |

Attempt 1 lowers the threshold. The injector then lets go before VB is near its settled level, the VB amplifier slews the rest, and the wake is slower. Attempt 2 keeps the threshold and shrinks the comparator's mismatch instead.

## Not mended

Attempt 2 met both rows in all 120 samples (`signoff sim signoff/speedbalun.toml startup_release --corner ss_cold,sf_cold -j 5`, with the Z loop's compensation) and held the start-up, wake and VB loop margin at the five corners. Together with the Z loop's compensation, though, the REF-open configuration's operating point at ff_cold landed with the main cell at 44 uA, so every row read from it gave no figure there (`.ci/run` on a clean clone of commit 8aebfba); each change alone gave 185 uA (`signoff sim signoff/autoref.toml ac --corner ff_cold --at vref=0.88`). Attempt 2 was taken out, the comparator is as before, and both rows stand in signoff/pending.
