TDC sweep
=========

The ``tdc_sweep`` bench walks the reference across one whole divider cycle at N = 16 and 800 MHz. Each
reference edge lands 17/32 of a DCO cycle after the one before, so 512 edges visit every 1/32 position of the
cycle once, and every flop precharges between edges. The phases come from ideal sources through
``phase_buf`` with their PHY loads, the divider is on transistors, and the replica that sets the split delay
runs from a starve node at the current that gives 800 MHz at the corner (0.485, 0.552 and 0.416 mA at tt, ss
and ff, from the ``ring`` bench). The bench decodes each word with the logic's own decode and prints:

- ``tdc_bad_steps``, the steps between neighbouring positions that go backwards or skip a bin. The signed steps
  must add up to exactly one turn of the bins, or the bench stops, so a TDC stuck on one code cannot read 0.
- ``tdc_whole_cycle_errors``, the edges whose decoded phase is half a DCO cycle or more from the true one.
- ``tau_s_over_t``, the split delay as a share of the DCO period, which the model takes for its thresholds.

CI runs the sweep at tt alone, because it takes 22 to 48 CPU-minutes a corner (the ff run took 48 minutes
on a machine loaded with ten other simulations). The runs at ss and ff below
were made once on this revision with ``signoff sim signoff/plevane.toml tdc_sweep --corner ss`` (and ff), on
the schematic.

=======  ===========  ================  ==========  ==============================
corner   bad steps    whole-cycle       τs/T        run
=======  ===========  ================  ==========  ==============================
tt       0            0                 0.063       first run, before the warm-up
ss       0            0                 0.079       second run, with the warm-up
ff       0            0                 0.053       second run, with the warm-up
=======  ===========  ================  ==========  ==============================

The first run at ss read 5 bad steps and no whole-cycle error. Every one of them came from edges 0, 2 and 4
of the run, which read one bin back (for example word 0aac0 where its neighbours read 0aac3), while the same
positions reached later in the sweep read right. These edges come within 3 ns of the start, while the
divider and the flops leave their operating point. The bench now runs eight edges before the 512 that it
judges. The eight are left out, and the 512 that follow still visit every position once. The tt run predates
this change, and CI runs the changed bench at tt.
