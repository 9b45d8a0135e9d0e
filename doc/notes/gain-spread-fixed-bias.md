# Gain spread with a fixed cell current

With the cells forced to 200 uA at every corner (a core bench with an ideal VB loop and ideal 700 Ohm loads), the gain from IN to LP - LN was 5.1 dB at ss_cold, 3.8 dB at tt and 0.8 dB at ff_hot. The composite runs near weak inversion, where gm is I/(n UT), so the gain follows 1/T and the loads' sheet resistance.

The bias is now PTAT with a res_high_po resistor in the beta multiplier, and the loads are res_high_po as well, so gm times R_L stays nearly constant. The same core bench then gave 5.6, 6.4 and 6.8 dB. The whole circuit now gives 5.3, 6.8 and 7.0 dB at ss_cold, tt and ff_hot in the ac bench. The low end at ss_cold comes partly from the VB loop, whose current source loses about 8 % to drain-induced barrier lowering there (see bias-vb-source-headroom).
