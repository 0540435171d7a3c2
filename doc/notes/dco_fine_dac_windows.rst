Fine DAC window timing
======================

The first dco_fine_dac made its windows combinationally. Each window was the carry of x + ~s + cin through a
ripple of four ``maj3`` cells, with ~s(i) delayed by i ``maj3`` buffers so that every bit reached the output
through four gates. In the fine_dac bench at tt (schematic) the PWM window for m = 1 came out 269 ps long,
judged from its charge against the unit current. A comparator-only deck at tt then showed window errors
from -69 ps (m = 8) to +265 ps (m = 1) with no glitches.

The cause is that the two edges of a window take different paths. The on edge always follows every ~s bit
rising at the wrap, while the off edge follows a mix of rising and falling bits, and a comparator stage
with one switching input is about twice as slow as a buffer with two tied inputs. Balancing the depth did
not balance the delay.

We now retime every window on both edges of s0. Each state computes the window's next value (set at the
load when the length is nonzero, cleared after the window's last state, held otherwise), and two kit
latches and a mux pass it on at the next s0 edge. The equality with the last state settles within a
quarter of a state, so the comparator no longer sets the timing.

A single mux followed by two inverters still left the windows 83 ps short for even lengths and 101 ps off
for odd lengths (fine_dac, tt), because the mux's output rises through its internal select inverter and
falls without it. The switch gates on and off now come from two muxes fed by the latches' true and
complement outputs, so the current changes over where a slow and a fast edge cross. The worst window error
is then 10.5 ps (fine_dac, tt, schematic).

The windows lag each s0 edge by about 0.44 ns at tt, and the thermometer lags the rise of ld by about 0.55 ns,
so a divider cycle integrated from the wrap still carries the last code's state 15 for that long. fine_carry
therefore takes its reference charges from cycles whose previous cycle held the same code.
