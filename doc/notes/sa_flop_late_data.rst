sa_flop decision stalled by late data
=====================================

In a vernier transient of the flop at tt, a d edge arriving 35 to 40 ps after ck turned off the input
device of the side that was already ahead. That side's output was left half way (0.88 V) with no path to
ground, and the decision took more than 600 ps over a window of about 6 ps of data timing. The same run
showed the input still steering the latch 35 ps (rising d) to over 55 ps (falling d) after ck.

Two NMOS devices now ground xp and xn two gate delays after ck rises (the latch tail), so the latch
finishes on what the pair has built up by then. With it the longest resolution near the switching point
fell to about 240 ps at tt and the skew between the two directions to 12 ps.
