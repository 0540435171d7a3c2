sa_flop skew between rising and falling data
============================================

With d and its inverse on the pair, a rising d overlaps db high and a falling d overlaps it low for one
inverter delay, and the two directions switch at different data times. We swept the ratio of the d
inverter in vernier transients at tt (switching point of falling d minus rising d):

=====================  ========
PMOS / NMOS (um)       skew
=====================  ========
2 / 0.42               23 ps
1 / 0.42               12 ps
0.8 / 0.8              7 ps
0.6 / 1.2              0 ps
=====================  ========

The last ratio holds the skew to about 1 ps at ss and ff as well, so it was kept. Its DC trip point lies
60 to 140 mV below VDD/2 over the corners, which the ``sa_flop`` bench reports as offset_mv.
