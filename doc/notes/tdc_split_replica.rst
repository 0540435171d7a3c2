tdc split delay from a half-size ring stage
===========================================

A half-size copy of a dco_ring stage, driven by the buffered reference and its complement, made the split
clock 233 ps late in a short transient of the tdc at tt with 0.5 mA in the starve diode, and 213 ps with
its load capacitors removed, against the 78 ps (T/16) wanted. The stage's own cross couple and drains already hold it near T/6.

The split delay now comes from two starved inverters with the ring's starve device types and lengths, the
first limited by its PMOS on a rising edge and the second by its NMOS on a falling edge. They run at a
third of the ring stage's current into a tenth of its load. In the same transient with the phases held
still, a 2 fF load on each output gave 90 ps and 0.5 fF gave 78 ps. The first of these runs also showed
154 ps edges on the flop clock, and its buffer was doubled to 32/16 um for 81 ps.
