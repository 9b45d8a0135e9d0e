# Start-up slowed by the buffer source

The buffer's output source XMC was first enlarged from 120/1 to 240/2 to cut its share of the offset sigma. The start-up time at sf_cold then rose from 1.73 us to 2.64 us (row limit 2 us) and the tone at sf_cold was measured before the circuit had settled. Reverting XMC alone brought the start-up back to 1.73 us, while the equally enlarged midpoint sink on NB made no difference. The two sources of both buffers add about 1000 um2 of PMOS gate to PB, which the beta multiplier's 10/1 diode charges, so the bias lines settle later.

XMC stays at 120/1. Its share of the offset is carried by the other groups (see offset-sigma).
