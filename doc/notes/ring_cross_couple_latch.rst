Ring cross couple and the common-mode state
===========================================

While looking for capacitance to give to the phase buffers, we narrowed the cross couples to 6/3.4 um,
a third of the main inverters instead of a half. A scratch run at tt and 0.5 mA (real phase loads,
started from r0 held low) did not oscillate. Within 5 ns every stage had both outputs equal, with r0,
r2, r4 and r6 at 0.26 V and r1, r3, r5 and r7 at 1.34 V, and it stayed there.

In that state the ring is two rings of four inverters each, which latch. The cross couple has to
be strong enough that the degraded levels keep its latch regenerative, so that the differential mode
flips the state. The stop state passes close to this state on every start, because r4..r7 are released
before r0..r3.

The cross couples stay at half the main inverters. Scratch start-up runs from the stop state (en low
for 20 ns, then high, simple loads) oscillated after the release at ss -40 C 1.71 V with 0.25 mA and at
ff -40 C 1.89 V with 1.1 mA.
