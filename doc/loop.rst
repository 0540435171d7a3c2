Closed loop in two runs
=======================

The whole transistor loop takes about two hours at tt, so the ``loop`` bench of
``signoff/plevane.toml`` closes the loop in the specification's two-run form at tt, ss and ff. A settling
run with a behavioural DCO and divider gives the lock figures, and ten reference cycles on transistors give
the power, the cycle count, the sign of the correction and the model's agreement. Both start from presets
that short DCO runs of the same bench find at the corner. Every figure below is from the schematic. The
whole loop at tt stays a make target (``make loop``, ``doc/loop_tt.rst``).

Presets
-------

Two runs of the DCO alone (bias, ``dco_core`` with an ammeter on its DACs, the phase buffers with their
loads, and the divider) at the transistor run's step of 50 points a DCO cycle give the frequency and the
DAC current at two fine words 64 apart with k = 0. The band comes from the corner's model table
(``model/corners``). The preset fine word is the one that the line through the two runs, in the model's
fine values, puts nearest N fref. A word outside 16 to 239, or more than 32 words outside the pair, moves
the band or the pair and runs again. The DAC latches take the codes at the operating point and the
ring's stage supplies start near their running levels, so each run settles in 20 ns and is measured over
one whole divider cycle after that.

The acquisition gains are set in Hz from the measured fine LSB, with Ki = Kp/16 as in the logic's own gain
design. The logic runs with its overrides on and the loop open until the closing edge.

=============================  ================  ===============================================
gain                           value             reason
=============================  ================  ===============================================
Kp, transistor run             170 kHz per T/32  corrects about two thirds of a T/4 step in the
                                                 eight cycles after it, in the model
Kp, settling run               500 kHz per T/32  locks soonest from half a cycle at tt and ss,
                                                 in the model
tracking integral step         7 kHz a cycle     ``doc/notes/loop_tracking_handover.rst``
tracking proportional step     75 kHz, p ≤ 31    same
=============================  ================  ===============================================

Settling run
------------

The DCO is ``benches/scaffold/dco_fitted.sp``: a B-source phase integrator behind the starve node's pole,
with eight phases. A 20-bit word in steps of 250 Hz, under 1/400 of a fine LSB at every corner, sets its
frequency about the preset's. The word comes from ``benches/loop_settle.sv``, which holds the behavioural
divider and turns the latched codes into frequency for each divider state: 8 LSB a thermometer unit, and
the PWM unit, the two trim cells and the quarter cell for the states in their windows. The preset's
frequency and the fine LSB come from the preset runs, the band step from the model table, and the PWM, trim
and quarter weights and the pole from the corner's model parameters, which the model bench measured. The TDC is the
transistor cell, and its split delay runs from the ring's own starve diode and vbn branch, cut from
``cells/dco_ring.sp`` by ``benches/model.py``, at the preset runs' DAC current. The logic runs in d_cosim
with its overrides, as in the transistor run.

The phases and the divider's state reach the TDC only in a window of 4 ns around each reference edge,
which leaves the TDC's flops their whole setup and decision time and cuts the time points by a third
(``doc/notes/loop_settling_run_time.rst``). The run takes 25 points a DCO cycle.

The loop closes half a DCO cycle from the lock point. The run goes on until the logic asserts lock, 32
cycles within the two bins beside the lock point in the tracking gear, and then 1 µs more. The bench
prints ``lock_ratio_ppm`` and ``lock_wander_ps`` over that last microsecond, with p0's edges taken from the
DCO's phase node.

Transistor run
--------------

The deck is ``plevane_core`` with every analog block on transistors and the logic in d_cosim, at 50 points
a DCO cycle (25 ps at 800 MHz). The codes and the enables are on the blocks' inputs at the operating point,
with the DAC latches open, and the ring's stage supplies start near their running levels. Two probe edges of
the reference, with the loop open, clock the logic's synchronizers and give the delay from the source to
the TDC's clock. At 24 ns the control script measures the DCO period and the divider's phase and starts the
reference so that the TDC samples at the lock point, T/16 before p4 rises in state N/2, with the flops'
sampling offset of 30 ps. The loop closes on that edge in the acquisition gear. The reference moves by +T/4
from the third closed-loop edge, and the run stops ten reference cycles after the closing edge.

The bench prints:

- ``power_mw``, the supply power of ``plevane_core`` over the ten cycles.
- ``count_errors``, the reference cycles of the ten whose count of p0 rises is not N (row ``loop_count``).
- ``correction_sign``, 1 when the loop has taken back more than a quarter of the step, towards lock, by the
  last edge (row ``loop_correction``).
- ``model_err_pct``, the largest gap between the transistor run's and the model's lateness of the lock
  point from the step on, as a share of the step (row ``model_agreement``).

The lateness is taken at each sampling instant from the p0 rises around it. The model run is
``model/plevane.py``'s plant with ``model/logic.py`` and no noise. It starts at the closing edge with the
transistor run's phase, the same presets and gains, and the frequency that p0 showed over the last whole
divider cycle before the first acquisition code (``doc/notes/loop_model_start_frequency.rst``). Its band is
fitted so that the preset has that frequency and the preset runs' fine LSB, and the step enters as a
quarter cycle of phase at the third edge.

Figures
-------

tt and ss were run with ``signoff sim signoff/plevane.toml loop --corner tt`` (and ss) on the schematic of
this revision, with the TDC's gate-capacitor dummies, beside four to six other simulations on the 8-core
machine. At ff the same script ran as a bench of a scratch configuration with a time-out of 100 minutes,
because the ``loop`` bench at ff does not finish within its 30 (``doc/notes/loop_ff_run_time.rst``).

=============================  ==========  ==========  ==========  ========================
figure                         tt          ss          ff          row
=============================  ==========  ==========  ==========  ========================
lock_ratio_ppm (settling)      6.19        2.92        7.91        lock, lock_tt ≤ 100
lock_wander_ps (settling)      6.55        7.39        23.3        lock_wander ≤ 100
power_mw (transistor)          11.54       10.92       12.42       power ≤ 22, tt
count_errors (transistor)      0           0           0           loop_count ≤ 0
correction_sign (transistor)   1           1           1           loop_correction ≥ 1
model_err_pct (transistor)     4.30        7.40        6.76        model_agreement ≤ 20
step taken back, transistor    72.0 %      69.9 %      59.3 %
preset band, fine word         35, 162     45, 182     22, 146
fine LSB at 25 ps              168.8 kHz   122.5 kHz   185.8 kHz
DCO at the presets             799.912     799.919     800.134     MHz, last divider cycle
tracking, lock (settling)      0.63, 1.27  0.85, 1.49  0.61, 1.25  µs from time zero
CPU minutes, whole bench       32.9        31.5        83.4
wall minutes, whole bench      23.5        21.6        61.8
=============================  ==========  ==========  ==========  ========================

The presets took 5.1 minutes at tt, 4.9 at ss and 6.9 at ff, the settling run 11.7, 12.2 and 23.5, and the
transistor run 18.4 and 16.7 at tt and ss and 54.6 at ff (wall time of each session, with the two runs
side by side). At ff the transistor run took 12,440 time points with 983 rejected and 13.5
Newton iterations a point, and its DCO ran 1.15 LSB over the preset runs' interpolation, which the model
takes from the run itself. On the previous revision, with inverter dummies, the
bench gave 11.7 ppm, 18.4 ps, 11.60 mW and 4.2 % at tt, and 4.4 ppm, 15.5 ps, 10.98 mW and 7.3 % at ss.

The closing edge read θ = +1 at tt and ss, and every reference cycle held 16 rises of p0. The DCO's last
divider cycle before the first acquisition code ran 0.23 LSB (tt) and 1.01 LSB (ss) under the preset runs'
interpolation.

At tt the transistor run's lateness of the lock point and the model's, in ps, at the closing edge (0), the
stepped edge (2) and the last edge (10):

======  ===========  =======
edge    transistor   model
======  ===========  =======
0       -0.9         -0.9
1       3.3          1.3
2       -306.1       -308.1
4       -291.0       -296.3
6       -217.4       -228.2
8       -138.6       -151.3
10      -81.1        -94.5
======  ===========  =======

N = 12 at tt
------------

``signoff sim benches/long.toml loop_n12 --corner tt`` runs the same two runs at N = 12 and 600 MHz,
outside CI (schematic, 24.0 CPU-minutes and 16.8 minutes of wall time). The presets were band 13 and
F = 133, with 139.9 kHz a fine LSB. The settling run locked at 1.25 µs and gave 3.0 ppm and 42.7 ps. The
transistor run closed on θ = -1, counted 12 rises of p0 in every reference cycle, took back 81.6 % of the
step (417 ps), and drew 9.24 mW. The model agreed within 8.6 %. The DCO's last divider cycle before the
first acquisition code ran 3.9 LSB under the preset runs' interpolation, which the model takes from the run
itself. N = 14 was not run.

What is not covered
-------------------

- The sampling offset of 30 ps is the sa_flop bench's figure at tt. At ss and ff the closing edge can land
  some picoseconds from the lock point. The model starts from the phase that the run measured, so the
  comparison keeps the error only where a bin boundary lies within it.
- The model's TDC has the ideal thresholds of ``model/corners``. The transistor TDC's own thresholds are
  measured by the TDC sweep, which the model does not take yet.
- The settling run's DCO has no noise, so its wander is that of the loop's own limit cycle.
- At ff the bench does not finish within its 30 minutes, so CI's run of it fails there and its ff
  figures come from the longer run above (``doc/notes/loop_ff_run_time.rst``).
- N = 14 was not run. The whole loop ran once at tt with the gains and stop time of this bench
  (``doc/loop_tt.rst``).
- The reference spur row (``ref_spur``) has no bench. A transistor run locked with k = 4 was not built.
