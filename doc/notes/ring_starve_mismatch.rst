Ring stage mismatch and the N starve length
===========================================

The first ring, run with its real phase loads in a scratch deck (plain ngspice with the sign-off header,
``tt_mm``, seed 2, 0.5 mA, 200 steps a cycle), gave ring-node slot errors of -3.9, +5.7, -6.9, +5.4 ps
and so on around the ring. The pattern repeats every four slots, so it is the four stage delays that
differ, not the buffers. The buffered phases reached 8.3 ps.

We found the source by taking one group of devices out of the mismatch draw at a time. A device of
m = 1 given mult = 10000 keeps its size and current and loses its mismatch, because the kit scales the
draw by 1/sqrt(l·w·mult). Same deck and seed, 100 steps a cycle:

=========================================  ======================
devices without mismatch                   worst ring slot error
=========================================  ======================
none                                       6.87 ps
main inverters and cross couples           6.05 ps
P starve devices                           6.77 ps
P and N starve devices                     0.87 ps
=========================================  ======================

The N starve device (20/0.3 um) sets the spread. A DC run of 40 copies at their operating point gave a
current sigma of 0.97 % for it, 0.53 % for the P starve device (156/0.7 um, lvt) and 0.28 % for an
N device of 66.7/1 um at the same current density.

The N starve devices and the vbn diode are now 1 um long (48/1 um and 14/1 um), which also serves the
ring's flicker noise. The same scratch deck with the N devices at 46/0.7 um gave worst ring slot errors
of 1.24 ps (seed 1) and 2.61 ps (seed 2).
