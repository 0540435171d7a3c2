Band DAC switching glitch
=========================

A band hop happens in lock, so the current must move from one code to the next without a kick to nbias or a
glitch in iout. The first hand sizing cut each bit at its drain. The drain then falls into triode, and the
channel charge of 32 units (about 0.1 pC by hand) would move the filtered nbias by about 10 mV, which recovers
only with the filter's 11 us. Every bit is therefore steered between iout and VDD, and its source never
leaves saturation. In the final runs below, the source that held nbias delivered at most 0.7 fC on a hop,
which is about 40 uV on the filtered node.

The remaining glitch was measured as the charge in iout beyond an ideal step, over the hops 31 to 32 and
32 to 31, in a transient with nbias held at 0.99 V (a scratch testbench that is not kept). Each change below
was one run at tt. The first run drove bits 0 to 4 from one kit buffer, and every later run gave each bit
its own.

=============================================================  ========  ========
latch and driver                                               31 to 32  32 to 31
=============================================================  ========  ========
single-ended latch, fast-rise slow-fall inverters              +22.8 fC  -18.7 fC
complement through a pass gate matched to an inverter          -14.1 fC  -10.2 fC
both latch sides written at once, cross-coupled NAND drivers   -6.8 fC   -0.5 fC
weaker NAND pull-down                                          -7.0 fC   -1.0 fC
dump switch at twice the length                                -3.5 fC   +3.5 fC
the same switch pair on every bit                              +1.6 fC   -2.8 fC
=============================================================  ========  ========

The final design gives +0.9 and -1.3 fC at ss and +3.7 and -3.6 fC at ff. 3 fC is the charge of 0.03
band steps over one reference cycle. The first two rows suffered from the skew between the path that turns a
bit on and the path that turns a bit off. The next two suffered from the dump switch taking most of the
current while both gates were high, because its drain sits at VDD, and the fifth from bit 5's larger switch,
whose gate moved later than the others.
