# Buffer order and midpoint headroom

The midpoint sits at OUT minus the PMOS source-gate voltage with the NMOS follower first, and at OUT plus the NMOS gate-source voltage with the PMOS follower first. Single-device look-ups at ss_cold gave 0.47 V for a 500/0.35 PMOS at 70 uA and 0.55 V for a wide NMOS at 80 uA. The PMOS-first order therefore leaves 1.62 - 0.8 - 0.55 = 0.27 V for the PB source, which loses 0.15 V to the swing and 0.15 V to its own saturation voltage, so it fails. The NMOS-first order leaves 0.35 V for an NB sink with a saturation voltage of 0.1 V, and buf_op reports a margin of 108 mV at the trough of a 0.15 V swing. This margin is set by the PMOS follower's width per current and is the limit that the bandwidth trades against.
