Fine DAC testbenches
====================

fine_carry and fine_dac drive the fine DAC from the real divider (``div_tspc2`` and ``div_mod68``) clocked
at 800 MHz through kit clock buffers, with ``icopy`` from the real band DAC at code 40 and ``iout`` into the
ring's starve diode and decap at their own sizes. Codes arrive through kit buffers and change in state 8.
Each divider cycle is taken from the ``k4`` edge that starts it, and the bench stops with an error unless
``ld`` rises in the state before, so a plan that has slipped against the divider cannot give a figure.

Operating point
---------------

The first fine_carry run at tt started from an operating point in which the band latches held code 75
instead of 40, because ``ld`` was low there. The first load put code 40 in at 19 ns, and the copy mirror,
whose ``nfine`` node has a time constant of about 170 ns, was still settling through the measured cycles.
The charge per cycle drifted from 383 to 342 fC and the bench stopped with a carry step of -6 LSB.

Both benches now hold ``fb`` high while the operating point is solved (``.ic v(fb)``), so every latch takes
the first codes, and guess ``s4`` in state 15. A bench that starts the DCO from preset codes needs the
same: the DAC latches hold whatever the operating point gives them until the first load.

fine_dac run time
-----------------

The first fine_dac timed every count of every cell in its own divider cycle at N = 16 and the counts
used at N = 14 and 12, 31 cycles in all. It ran for 30 minutes at tt on the shared machine. The four
windows are one circuit (``dco_fine_dac_window``) and differ only in their codes and in the cells they
drive, so the bench now times each count from 1 to 16 on at least one window and judges each cell's charge
at six or more counts: 14 cycles and about 12 minutes at tt.

An intermediate version of 23 cycles read the trim cells from states 1 and 2 of a window of four states,
where they had not settled, and took them 12 % low. Its cycles then missed their counted charge by up to
0.42 LSB at tt. The trims and the quarter cell are now read in states 4 to 6 and 10 to 12 of windows of 8
and 14 states.
