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
DAC current at two fine words 64 apart with k = 0. The two runs are two ngspice sessions side by side. The band comes from the corner's model table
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

All three corners were run with ``signoff sim signoff/plevane.toml loop --corner tt`` (and ss and ff) on
the schematic with every net's wire estimate and the sense amplifier's precharge devices at 1 µm
(``doc/notes/cells_wire_estimates.rst``), one corner at a time beside two to four other simulations on the
8-core machine. CPU is the rusage of the whole command.

=============================  ==========  ===============  ==========  ========================
figure                         tt          ss               ff          row
=============================  ==========  ===============  ==========  ========================
lock_ratio_ppm (settling)      9.51        16.30            0.27        lock, lock_tt ≤ 100
lock_wander_ps (settling)      26.16       43.24            33.20       lock_wander ≤ 100
power_mw (transistor)          11.84       11.19            12.76       power ≤ 22, tt
count_errors (transistor)      0           0                0           loop_count ≤ 0
correction_sign (transistor)   1           1                1           loop_correction ≥ 1
model_err_pct (transistor)     2.42        1.40             9.65        model_agreement ≤ 20
step taken back, transistor    72.4 %      71.1 %           73.9 %
preset band, fine word         35, 150     45, 168          22, 135
fine LSB at 25 ps              167.5 kHz   122.5 kHz        186.5 kHz
DCO at the presets             799.856     800.042          799.757     MHz, last divider cycle
tracking, lock (settling)      0.93, 1.57  1.71, 2.35       0.63, 1.27  µs from time zero
CPU minutes, whole bench       30.2        32.3             49.5
wall minutes, whole bench      17.6        18.0             25.7
=============================  ==========  ===============  ==========  ========================

The two preset runs run side by side as two sessions and took 2.6, 3.1 and 2.9 minutes, the settling run
10.6, 13.8 and 22.7, and the transistor run 14.9, 14.8 and 21.5 (wall time of each session, tt, ss and ff).
At ff the transistor run took 9,354 time points with none rejected and 6.65 Newton iterations a point, and
the settling run 67,142 points with 2,658 rejected and 7.5 iterations a point
(``doc/notes/loop_ff_run_time.rst``). The DCO's last divider cycle before the first acquisition code ran
0.53 LSB (tt) and 0.98 LSB (ff) under the preset runs' interpolation and 0.26 LSB over it at ss.

At ss the settling run locks with little margin, 0.25 µs before the latest lock that its stop allows. The
bin below the lock point spans only some 42 ps of DCO phase there, and the acquisition gear's swings
overflow it into θ = -4 every few swings, which restarts the gear shift's window
(``doc/notes/loop_ss_gear_shift.rst``). With the precharge devices at 0.5 µm, CI's run at ss did not lock
by 3.6 µs.

Every reference cycle of the transistor runs held 16 rises of p0. Before the wire estimates the bench gave
6.19 ppm, 6.55 ps, 11.54 mW and 4.30 % at tt (32.9 CPU-minutes, 23.5 minutes of wall time), 2.92 ppm,
7.39 ps, 10.92 mW and 7.40 % at ss, and 7.91 ppm, 23.3 ps, 12.42 mW and 6.76 % at ff (83.4 CPU-minutes,
61.8 minutes).

At tt the transistor run's lateness of the lock point and the model's, in ps, at the closing edge (0), the
stepped edge (2) and the last edge (10):

======  ===========  =======
edge    transistor   model
======  ===========  =======
0       -3.6         -3.6
1       -1.9         0.0
2       -313.2       -308.0
4       -298.8       -293.4
6       -228.5       -223.0
8       -147.6       -143.8
10      -86.8        -84.6
======  ===========  =======

The transistor run trails the model by up to 7.6 ps after the step at tt. At ff it trails by up to 30 ps,
and at edge 7 its TDC still read θ = 8 where the model read 4.

N = 12 at tt
------------

``signoff sim benches/long.toml loop_n12 --corner tt`` runs the same two runs at N = 12 and 600 MHz, outside
CI. It was not run again with the wire estimates. On the previous revision (schematic, 24.0 CPU-minutes and
16.8 minutes of wall time) the presets were band 13 and F = 133, with 139.9 kHz a fine LSB. The settling run
locked at 1.25 µs and gave 3.0 ppm and 42.7 ps. The transistor run closed on θ = -1, counted 12 rises of p0 in
every reference cycle, took back 81.6 % of the step (417 ps), and drew 9.24 mW. The model agreed within 8.6 %.
The DCO's last divider cycle before the first acquisition code ran 3.9 LSB under the preset runs'
interpolation, which the model takes from the run itself. N = 14 was not run.

What is not covered
-------------------

- The sampling offset of 30 ps is the sa_flop bench's figure at tt. At ss and ff the closing edge can land
  some picoseconds from the lock point. The model starts from the phase that the run measured, so the
  comparison keeps the error only where a bin boundary lies within it.
- The model's TDC has the ideal thresholds of ``model/corners``. The transistor TDC's own thresholds are
  measured by the TDC sweep, which the model does not take yet.
- The settling run's DCO has no noise, so its wander is that of the loop's own limit cycle.
- At ff the bench ended in 25.7 minutes on a loaded machine, within its 30 but over the 20 that were
  aimed at (``doc/notes/loop_ff_run_time.rst``).
- At ss the settling run locks with a margin of 0.25 µs (above).
- N = 14 was not run. The whole loop ran once at tt with the gains and stop time of this bench
  (``doc/loop_tt.rst``).
- The reference spur row (``ref_spur``) has no bench. A transistor run locked with k = 4 was not built.
