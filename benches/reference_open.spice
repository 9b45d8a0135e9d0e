* REF undriven: the harness's source sits behind 1e15 ohm and REF follows IN through sb_ref
.param reference_open = 1
