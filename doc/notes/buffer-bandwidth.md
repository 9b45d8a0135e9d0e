# Buffer bandwidth and gain

The first cut ran 50 uA in a 400/0.35 PMOS follower and 50 uA in the midpoint sink. It gave a gain of 0.876 and a bandwidth of 183 MHz at tt (buf_op). The PMOS follower has a gds near 60 uS at 0.8 V across it, and in weak inversion its gm is only about 20 times its current, so the output pole sat near 300 MHz before its own drain junction (body at OUT) and the midpoint pole were added.

The fix moved current into the PMOS follower (70 uA, 500/0.35), cut the midpoint sink to 30 uA and narrowed the NMOS follower to 100/0.35. The bandwidth is now 216 to 237 MHz and the gain 0.881 to 0.889 across tt, ss_cold and ff_hot. Both still miss the 300 MHz and 0.9 targets. With the NMOS follower first, the 40 uA into the load does not pass through the output follower, and the PMOS follower must stay above 7 um of width per uA to keep the midpoint sink saturated at ss_cold, so more bandwidth needs more current than the 150 uA budget allows.
