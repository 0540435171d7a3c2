Tracking gear after the handover in the settling run
====================================================

The first complete run of the two-run form at tt (``signoff sim signoff/plevane.toml loop --corner tt``,
schematic) printed 75.7 ppm and 109.8 ps of wander from its settling run, over the 100 ps of the
``lock_tt_wander`` and ``lock_wander`` rows. Its overrides were the first loop's tracking gains carried over
in Hz: an integral step of 1/32 LSB of 114 kHz (3.6 kHz a cycle) and p = 12 quarter counts (29 kHz), with
Kp = 1.0 LSB per T/32 in the acquisition gear.

Cause
-----

The acquisition gear shifted at 1.95 µs with the DCO some 140 kHz (0.8 LSB) fast. The gear shift loads
the mean of the words applied over its 16-cycle window, and in that window the phase still drifted by
48 ps inside the bin beside the lock point. theta then read +1 for most of the next 50 cycles while the
integral step took back 3.6 kHz a cycle, and the phase swung through 100 ps with a period of some 100
cycles. The logic boosts the integral step for 48 cycles after the shift, but not with its overrides on.

The model (``model/plevane.py`` and ``model/logic.py`` without noise, tt, band 35, F = 162) shifted with a
good frequency and then held within 10 to 40 ps. With 0.8 LSB added to the integrator at the shift, the
same gains gave 59 and 192 ps peak to peak over the 50 cycles after lock, for either sign of the error.

Fix
---

The overrides of the settling run are set in Hz for the tracking gear as for the acquisition gear. A sweep
of the model with ±0.4 and ±0.8 LSB added at the shift (p of 12 to 31, integral steps of 3.6 to 11 kHz)
chose a proportional step of 75 kHz (p = 31 at tt, the largest that the model's p field holds) and an
integral step of 7 kHz a cycle: 10 to 35 ps over the 50 cycles after lock in all five cases. The run now
also waits for the logic's lock flag, 32 cycles within the bins beside the lock point in tracking, before
its last microsecond, and the acquisition gear of the settling run took Kp = 370 kHz per T/32, the first
loop's, which shifted at 0.69 µs instead of 1.95 µs.

The settling run alone, with the same presets, then locked at 1.33 µs and gave 18.0 ppm and 26.0 ps over
the last microsecond (dev run at tt, 9 minutes on a loaded machine). The bench at tt gave 5.7 ppm and
23.3 ps, and at ss 3.1 ppm and 17.7 ps, with lock at 1.63 and 2.35 µs.

At ss the acquisition gear took 84 cycles to shift, because its limit cycle kept leaving the bins beside the
lock point. In the model, Kp = 500 kHz per T/32 with Ki = Kp/16 locked from half a cycle within 60 to 77
cycles at tt and ss, with the frequency off by 0 or ±100 kHz, against 80 to 129 cycles at 370 kHz, 101 to
142 at 250 kHz, and no better with Ki at Kp/32 or Kp/64. The settling run and the whole loop now take
500 kHz. The bench then locked at 1.33 µs at tt and 1.49 µs at ss, and printed 11.7 ppm and 18.4 ps at tt
and 4.4 ppm and 15.5 ps at ss (``doc/loop.rst``).
