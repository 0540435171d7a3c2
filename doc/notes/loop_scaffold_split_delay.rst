Scaffold split flop sampled at the reference edge
=================================================

With the loop in tracking, the behavioural loop's phase ran away by a bin every few hundred nanoseconds
(``loop_scaffold`` at tt, θ from +4 to +16). The behavioural split flop used an intra-assignment delay,
``q[8] <= #78 p[4]``, which samples p4 at the reference edge and only delays the update, so the split never
moved with the phase. The flop now waits τs and then samples p4. The loop then locked with 8.7 ppm and 42 ps
of wander over the last microsecond.
