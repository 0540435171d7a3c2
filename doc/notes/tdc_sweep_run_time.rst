tdc sweep run time
==================

The sweep needs 512 reference edges, one for every 1/32 position of a divider cycle at N = 16. The deck
holds about 1600 transistors (24 flops with their dummies, eight phase buffers with the PHY's
``clkbuf_16`` loads, the divider), and ngspice takes 6 to 10 s for each simulated nanosecond at tt. The
whole sweep at tt took 62 minutes (``tdc_sweep``, run under a copy of the configuration with a longer
time limit), well past the 5 minutes we aimed for.

Two things shortened it without changing what is checked:

- The reference period is 17/32 of a DCO cycle rather than 33/32, which halves the simulated time.
- The time step is limited to T/100. A 24-edge trial at tt read the same words as with T/200, with the
  crossings within 1 ps, and in the tt sweep every sample lay at least 12 ps from a bin edge. T/50
  saved only 10 %.

In the CI run of the first closed loop the sweep still took 31 minutes at tt, and that run as a whole went
past the CI's time limit. The deck now uses KLU, the looser absolute tolerances of the loop deck
(abstol=1e-10, vntol=1e-4, chgtol=1e-13) and T/50. A trial of this deck through the bench's own script,
outside signoff and with six other simulations on the machine, took 16 minutes and decoded the same bin as
the 31-minute CI run at all 512 positions, matched by the reference's true position (the divider started in
another state, so the edge numbers differ). Both runs print 0 bad steps and 0 whole-cycle errors.

The T/50 limit still did not set the step, because the corners of the PULSE sources did. Each is a
breakpoint where ngspice restarts at first order, and the eight phases alone put 32 of them in every DCO
cycle. The phases and the reference are now smooth tanh clocks with the same 80 ps edges
(``bench_smooth_edges.rst``). At tt the sweep then took 13,997 time points against 36,303, which is the
T/50 limit throughout, and 7.6 CPU-minutes against 14.6 (``signoff sim signoff/plevane.toml tdc_sweep
--corner tt``, schematic, the smooth run on the more loaded machine). Both runs decoded the same bin at all
512 positions and print 0 bad steps and 0 whole-cycle errors.

Fitting 5 minutes would need fewer positions or lighter phase loads, and neither checks the same thing.
The bench's entry keeps a time limit of 30 minutes (its ``minutes`` key).
