# Buffer noise

The first noise run gave 13 nV/rtHz at the buffer output at tt. Most of it came from the bench's NB and PB diodes, whose noise moves the sink and source currents. The bench diodes are now bypassed with 1 nF, since bias-line noise belongs to sb_bias.

The buffer's own output noise at 10 MHz is then 6.6 nV/rtHz at ss_cold, 7.6 at tt and 8.9 at ff_hot (buf_op), against a budget of about 3 nV/rtHz. The NMOS follower and its sink contribute about 4.8 and 4.5 nV/rtHz at tt, the output source and the PMOS follower about 2.8 and 2.4. Every term falls only as the square root of the current, so reaching 3 nV/rtHz would take about six times the 150 uA budget. Not fixed.
