CI run time of the first closed loop
====================================

The first revision with a closed loop did not pass its CI: the run did not end within the CI's two-hour
limit. On this 8-core machine the same ``.ci/run`` had taken 1 h 57 min of wall time and 179 CPU-minutes.
Of these, the closed loop at tt took 116 minutes (7 for its four preset runs, 109 for the loop deck), the TDC
sweep 31, the fine_carry and divider benches about 5 minutes a corner and band_dac about 2. ``signoff run``
runs its benches side by side; here all of them started within two minutes. On a machine with fewer cores
the loop, which was declared last, may have waited for a free core; the order in which signoff starts its
benches was not checked.

Cause
-----

The loop deck simulates 2.05 µs of 1928 transistors at 3.2 s of CPU a nanosecond. Runs of 150 ns of that deck
with ``rusage all``, eight side by side on this machine, show where the time goes:

- Every step was the largest step allowed: 6033 time points in 150 ns at 25 ps, none rejected. Some ring,
  buffer or divider node is switching at every instant, so the step never grows past the limit.
- 5.3 Newton iterations a point and 12.6 ms an iteration, four fifths of it in device evaluation
  (load time 404 s of 532 s). The deck has 10,572 equations for 1928 transistors, about five a device,
  which points to internal nodes in the kit's transistor model; the model cards were not read.

What was tried, in the same 150 ns (frequency of p0 over its 20th to 100th rising edge):

======================================  ===========  ==========  ==========  ============
options                                 time points  iterations  run time    p0 frequency
======================================  ===========  ==========  ==========  ============
25 ps, as in CI                         6033         31,999      532 s       798.2 MHz
25 ps, reltol = 2e-3                    6033         31,635      533 s       798.2 MHz
25 ps, reltol = 5e-3                    6033         30,972      524 s       798.2 MHz
25 ps, bypass = 1                       6033         31,773      404 s       815.8 MHz
50 ps                                   3047         19,805      342 s       793.0 MHz
50 ps, reltol = 2e-3                    3035         19,503      338 s       793.3 MHz
======================================  ===========  ==========  ==========  ============

In 40 ns of a preset deck (the DCO alone), 100 ps gave 1124 points against 996 at 50 ps, because the
truncation error then sets the step, and Gear integration at 50 ps took 2002 points. Device bypass moves the
frequency by 2 % and was not taken. Relaxing reltol saves almost nothing.

Fix
---

- The loop bench and its preset runs take steps of at most 50 ps. Both use the same step, so the presets
  are found for the deck that runs the loop. The longer step moves the simulated ring's frequency by about
  1 % (−0.65 % in the table above, +1.5 % in a band 16 preset run), an error of the simulation that the
  loop corrects like any other frequency error; block figures keep their benches' finer steps.
- The closed loop now starts half a DCO cycle from lock, as meant (``loop_initial_phase_error.rst``), which
  shortens the acquisition.
- The TDC sweep uses KLU, the loop deck's absolute tolerances and a step of T/50
  (``tdc_sweep_run_time.rst``).
- The loop and the TDC sweep are the first benches in ``signoff/plevane.toml``, so that they start first if
  signoff starts benches in the order listed.

Result
------

``signoff sim signoff/plevane.toml loop --corner tt`` on this revision took 60 minutes of wall time: 5 for
the four preset runs, two at a time, and 55 for the loop deck at 2.0 s of CPU a nanosecond. The loop closed
at 131 ns with θ = 16 and reached the tracking gear at 0.591 µs, against 1.031 µs in the first CI run. It
printed 11.8 ppm, 21.3 ps of wander and 8.96 mW. The TDC sweep took 21 minutes through ``signoff sim`` with
other runs on the machine.

The preset runs at 50 ps read a fine LSB of 114 kHz in band 35 (795.3 and 809.9 MHz at F = 64 and 192),
where the 25 ps runs of the first CI read 132 kHz in band 34 (793.8 and 810.7 MHz), and a band step of
6.82 MHz against 7.05 MHz. The same two band 35 decks run again at 25 ps, outside signoff after the run
above, read 802.5 and 819.1 MHz, or 130 kHz a LSB. The 50 ps step lowers the ring's frequency by 0.9 % at
F = 64 and by 1.1 % at F = 192, so the loop deck's DCO has a fine gain about 12 % lower than the same
circuit at 25 ps. The loop locks with it and its gains were not changed. It matters for the model, which is
not built yet: its agreement with the transistor loop has to take the DCO's gain from runs at the loop
deck's step, or else carry this 12 % as a known gap in the comparison.

The CI run of commit eb2ee32, on a clean clone with an empty HOME on this 8-core machine, took 56 min 34 s
of wall time and 112 CPU-minutes. The loop bench took 56 minutes of it (5 for the presets), printed the same
three figures, and the TDC sweep took 22 minutes beside it. The loop at tt still takes about twice the
30 minutes a corner that the plan aims at.
