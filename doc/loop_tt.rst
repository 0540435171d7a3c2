Whole transistor loop at tt
===========================

``make loop`` runs the ``loop_whole`` bench of ``benches/long.toml`` at tt: every analog block of
``plevane_core`` on transistors (schematic) and the logic in d_cosim, at 50 ps steps. Two short DCO runs at
the same step find the presets, the loop is closed with half a DCO cycle of phase error, and the run goes on
for 1 µs after the tracking gear starts, within 4 µs in all. Its figures are recorded here and judged by no
row. CI closes the loop in the two-run form instead (``doc/loop.rst``).

The logic runs with its overrides on. Since the two-run form was built, the bench sets them in Hz from the
fine LSB that the preset runs measure: Kp of 500 kHz per T/32 with Ki = Kp/16 in the acquisition gear, and a
proportional step of 75 kHz and an integral step of 7 kHz a cycle in the tracking gear.

Run of this revision
--------------------

``make loop`` on this revision's cells (schematic), with the TDC's gate-capacitor dummies, took 98 minutes
of wall time and 93.7 CPU-minutes, beside four to seven other simulations on the 8-core machine.

=============================  ==============  =====================
figure                         value           row it would meet
=============================  ==============  =====================
lock_ratio_ppm                 28.9            lock_tt ≤ 100
lock_wander_ps                 22.4            lock_tt_wander ≤ 100
power_mw                       11.62           power ≤ 22
presets                        band 35, F 218  171.1 kHz a fine LSB
gains                          0x6CAC, 0x8A1E  GAIN0, GAIN1
loop closed                    37.64 ns
tracking gear from             0.938 µs
=============================  ==============  =====================

The loop closed with half a DCO cycle of phase error. In the acquisition gear the phase error swung
between -1000 and +200 ps over the first 0.15 µs and then rang down by about 0.7 µs (read from the plot),
and the gear shifted to tracking 45 reference cycles after closing. In the 50 tracking
cycles to the stop at 1.94 µs, theta read +1 in 38 and -1 in 12, so the phase never left the two bins beside
the lock point. The plot shows p0's edge against the reference edge once a cycle (``benches/plot_loop.py``
on the run's waveform). Its level near -410 ps is the lock point's place in the divider cycle, T/16 before
p4's rise in state N/2, seen from p0. The two-run form at tt on the same cells gave 6.19 ppm, 6.55 ps
and 11.54 mW (``doc/loop.rst``).

.. image:: figures/loop_lock_tt.png

Earlier runs
------------

The runs below were made on the previous revision's cells with the fixed overrides 0x68AD and 0x8810, which
were chosen for the first loop's DCO, and a fixed stop at 2.6 µs. Those cells hold some 10,350 equations in
the DCO alone, and the loop deck ran at about 5 s of CPU a simulated nanosecond on a loaded machine, against
2 s for the first loop's deck. The whole run therefore takes over an hour and a half, over CI's 60 minutes,
and the loop runs outside CI.

- The presets came out as band 37 and F = 106, with 5.57 MHz a band and 193 kHz a fine LSB near 800 MHz. The
  first loop's DCO had 114 kHz a fine LSB, so the acquisition gain of the override is some 1.7 times the
  first loop's.
- A first run on the logic before its last changes was stopped by a time-out of our own at 0.99 µs, 43
  reference cycles after the loop closed. It was still in the acquisition gear: theta settled from +12 to
  between -4 and -1 (in T/32) after 15 cycles and then moved between those two bins, 13 cycles at -4, 7 at
  -1 and 4 at -4 again, without the 16 cycles within one bin that the gear shift needs.
- A second run on the logic of this revision (``signoff sim benches/long.toml loop --corner tt``, 126 minutes
  of wall time and 117 CPU-minutes on a loaded machine) followed the same theta for its first 14 cycles,
  then moved between -4 and +1 for some 60 cycles, with runs of at most 12 cycles within the two bins beside
  the lock point, where the gear shift needs 16. It reached the tracking gear at 1.67 µs, 79 cycles after
  the loop closed. In the 46 cycles of tracking that followed, theta read -1 in 31 and +1 in 15, so the
  phase error never left the two bins beside the lock point. The deck stops at 2.6 µs, 0.93 µs into
  tracking, and the bench gives no figure when it has less than the microsecond of tracking that the rows
  measure over, so lock_tt, lock_tt_wander and power have no figure from this run. Its phase error moved by about 50 ps
  over the 0.93 µs of tracking, read from a plot of its waveform and not measured by the bench.

The acquisition gear's gains came from the override, so in this DCO they acted 1.7 times more strongly than
in the first loop's, where the logic's own gain trim would have scaled them by the measured K. We took this
as the likely cause of the slow gear shift, and it was not tested in the whole loop. The bench now scales
the gains by the measured fine LSB and sets its stop time from the start of tracking, as described above.

The previous revision's cells locked in the same bench (11.8 ppm, 21.3 ps of wander and 8.96 mW, CI run of
commit eb2ee32).
