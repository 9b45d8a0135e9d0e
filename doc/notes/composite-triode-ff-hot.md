# Composite PMOS in triode at ff_hot

The first cell took every copy from a plain NMOS diode at B. At ff_hot the diode sat at 0.54 V while the joined source S sat at 0.64 V, because the low PMOS threshold leaves only 0.24 V between INL and S there. XMP ran in triode with a gds of 2 mS against a gm of 2.6 mS, and the gain before the buffers fell 3.4 dB below tt.

B is now held by a flipped voltage follower (XMH over XMB, fed by XMI), so its level is set by NC and no longer by a gate-source voltage. The same change puts the bottom device at the copies' drain voltage, which makes the copies match. The headroom bench prints the margin as composite_mv.
