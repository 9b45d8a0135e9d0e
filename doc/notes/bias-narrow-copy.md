# Narrow copies in the VB loop

The first VB loop copied the replica's bottom current into VB through a 1.25 um NMOS against a 25 um diode, for a nominal 1:20 ratio. The replica settled at 57 uA instead of 50 uA at tt, because nfet_01v8_lvt fingers below about 7 um carry 10 to 30 % less current per micron than wide ones at the same gate voltage (a 5 um finger is 6 to 16 % low against 25 um, 7 um is 0.2 to 3.7 % low, across the three corners).

The copy and its cascode are now 7 um single fingers (7:25 of the replica current, 14 uA), and the 10 uA reference for VB is a twin of the NB diode, so every current ratio in the loop is taken between fingers of similar width.
