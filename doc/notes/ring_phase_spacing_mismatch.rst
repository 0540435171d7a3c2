Phase spacing under mismatch
============================

Without mismatch the ``ring`` testbench gives a spacing error of 0.03 ps at tt. With mismatch
(``--samples 3`` at tt) it gives 8.69, 7.85 and 5.30 ps, against a budget of about 6 ps for the worst of 120
slots. In the first sample the ring nodes themselves are within 1.4 ps of T/8, and the buffer delays from
r(i) to p(i) spread from 130.4 to 139.2 ps (σ of about 2.7 ps against a budget of 1 ps).

The first buffer stage (2/7 um at L = 0.15 um) sees the ring's 220 ps edges, so its threshold mismatch turns
directly into delay. Eight copies driven by one ring-shaped edge in a scratch run with mismatch gave a σ of
1.4 ps on the rising delay, less than inside the ring, and we have not found the rest. A first stage of
4/14 um at L = 0.3 um cut that σ to 0.6 ps in the same run, but its rise and fall delays then differed by
54 ps, and evening them would need a P/N of about 6 and some 60 fF more on each ring node.

This is not fixed yet. The next step is a first stage of four times the width at L = 0.15 um (8/28 um, about
40 fF more on each ring node), with the ring inverters narrowed by about 40 % to keep the node capacitance
and the buffer's P/N trimmed again for the duty cycle.

The second pass made the first stage 8/20 um and the N starve devices 1 um long. Five samples of the
``ring`` testbench at 800 MHz (schematic) now give 1.15 to 2.70 ps at tt, 1.16 to 3.08 ps at ss and 1.53
to 2.63 ps at ff.
