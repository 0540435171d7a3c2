Settling run time
=================

The first settling deck (behavioural DCO in B-sources driving the transistor TDC on all eight phases, the
divider and DAC word in Verilog) was too slow for the bench's 30 CPU-minutes. At a step limit of 104 ps
(12 points a DCO cycle) it took 88 s of CPU for 300 ns of loop at tt, 0.29 s a simulated nanosecond, and
at 25 ps it was slower still. The loop needs 1 to 2 µs to lock and 1 µs more, beside some 16 CPU-minutes
for the transistor run and 5 for the presets.

Cause
-----

The deck took 25 time points a nanosecond at 104 ps, twice the step limit's count. Every edge of the eight
phases, 16 a DCO cycle, charges the gates of the TDC's sense-amplifier and dummy inputs, and the divider's
state bits into the TDC's state flops add edges of their own. The step follows them, although the TDC
looks at its inputs only around its clock.

A longer step limit alone was not enough. At 104 ps the control script measured the DCO period 0.2 % long,
because ``meas`` interpolates the B-source's sharp phase edges linearly between points a tenth of a cycle
apart. The closing edge then landed some 10 ps off, and the TDC read one phase error of the first twenty
differently from a 25 ps run.

Fix
---

- The phases reach the TDC through a window of 4 ns around each reference edge, from 2.5 ns before the
  source's edge, and are low outside it. The divider's state reaches the TDC's state flops through the same
  window in the Verilog. The window is a pulse source that the control script starts with the reference.
- The divider and the control script use sine copies of p0 and p4, whose crossings interpolate to a few ps
  at any step. The lock figures take p0's edges from the DCO's phase node, not from a waveform.
- The settling run takes 25 points a DCO cycle (50 ps at 800 MHz).

Runs of 400 ns at tt (band 37, F = 106, 800.3 MHz, half a cycle of initial phase error), CPU of the
transient alone:

======================================  ===========  ==========  ===================================
deck                                    points/ns    s/ns        first 19 phase errors
======================================  ===========  ==========  ===================================
windows, 25 ps                          45           0.32        reference
windows, 104 ps                         16           0.17        one differs (closing edge 10 ps off)
windows and sine copies, 104 ps         16           0.16        one differs
windows and sine copies, 50 ps          25           0.19        same as the reference
======================================  ===========  ==========  ===================================

Windows alone cut the points a nanosecond at 104 ps from 25 to 16. The bench takes the last row.
