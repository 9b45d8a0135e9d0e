* REF driven by the harness
.param reference_open = 0
