Loop bring-up swaps
===================

The loop was first closed on a bench-only scaffold (``benches/scaffold/``): a B-source DCO with the starve
node's pole and the DAC's load at the wrap, fitted to the first ring runs at tt, and a behavioural divider,
TDC and DAC word in Verilog, around the real logic. The blocks then went to transistors in this order.

==========================  ==============================================================================
stage                       result at tt
==========================  ==============================================================================
all behavioural             ``loop_scaffold``: locked after the fixes in ``loop_scaffold_phase_integrator``,
                            ``loop_scaffold_split_delay`` and ``loop_scaffold_divider_unknown``, with the
                            gains of ``loop_acquisition_gains`` (shift 0.76 us after closing, 16 ps of
                            wander, 8 ppm)
TDC and phase buffers       ``loop_scaffold_tdc``: placed its first reference edge in its short pre-run, and
                            did not finish its 2 us run within signoff's 120 minutes
divider                     ``loop_scaffold_divider``: the same, 120 minutes without a result
everything on transistors   ``loop``: closed at 131 ns, tracking gear from 1.031 us, 0.90 us after closing,
                            then 5.6 ppm and 17.3 ps of wander over the last microsecond (CI run of
                            294994d, 25 ps steps, 0.75 of a cycle at closing). With 50 ps steps and half a
                            cycle (CI run of eb2ee32): tracking gear from 0.591 us, 11.8 ppm, 21.3 ps
==========================  ==============================================================================

The two middle stages cost more than the whole transistor loop. Their decks keep the behavioural DCO's
B-sources, which force short time steps, and ngspice's default tolerances, and they ran beside up to seven
other simulations. We went on to the transistor loop without their figures, so they are not a record of
the swaps. ``make loop-scaffold STAGE=loop_scaffold_tdc`` reruns them.

In the transistor loop's first microsecond the phase error went from about -780 ps at the first closed
edge to within a bin of the lock point in 14 reference cycles, and the integrator then crept in whole
trim counts until the gear shift (the ``cycle`` lines of the simulator log, loop bench at tt).
