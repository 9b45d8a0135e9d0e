# Composite drain room at fs_hot

At fs_hot the composite PMOS kept 38 mV above saturation over the input swing (row limit 100 mV). Its source S sat at 0.62 V because the pfet_01v8_lvt source-gate voltage is only 0.26 V there, and B was held at 0.44 V by the flipped follower. S cannot simply be raised, because S plus the composite NMOS's gate-source voltage is VB, and VB has only 160 mV below VDD at sf_cold, where the PMOS is slowest.

Three sizes were changed. The flipped follower XMH was halved to 5/0.5, so it runs at 10 uA/um and B sits about 70 mV lower at every corner, which still leaves XMB 100 mV or more above saturation. The input follower was doubled to 560/0.7, which lifts INL and S by about 25 mV. The composite NMOS was doubled to 1600/1, which lowers its gate-source voltage in weak inversion and returns the lost VB headroom at sf_cold. The quarter-scale replica in sb_bias follows each change. The run that closed the design gives a composite margin of 135 mV at fs_hot and a VB headroom of 171 mV at sf_cold.
