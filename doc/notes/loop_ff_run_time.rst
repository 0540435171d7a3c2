Loop bench over its time at ff
==============================

At ff (-40 °C, 1.89 V) the ``loop`` bench did not finish within its 30 minutes, so CI's run of it at ff
failed by time-out. It now ends in 23 to 26 minutes on a loaded machine (last section).
Run with a time-out of 100 minutes outside CI, its two preset runs took 20.3 minutes,
against 5.4 at tt and 4.1 at ss, and its settling run 32.6 against 9.4 and 11.7. Its transistor run
printed "Too many iterations without convergence" at its first stop, at 9 ns, wrote nothing for 20 more
CPU-minutes and was stopped, so the bench gave no figure. The message follows the control script's change
of the reference source at that stop. CI's transistor run at ss printed it once as well and went on, and
the runs at ff of this revision print it and go on.

Cause
-----

The decks themselves are slow at ff. The preset session of two 42 ns runs of the DCO took 1,110 s of
transient at ff against 305 s at tt: 4,555 time points against 3,408, and 17.9 Newton iterations a point
against 5.4. A 10 ns run of the same deck outside the bench took 54 points a nanosecond and 17.4 iterations
a point. A 12 ns run of the transistor deck without the control script's stops converged through 9 ns, at
57 points a nanosecond, 15.8 iterations a point and 17 s of CPU a simulated nanosecond against 3.9 s at tt,
so its ten reference cycles alone would take over an hour. The operating point at ff needs true gmin
stepping after dynamic gmin stepping fails, which it does not at tt or ss, but that takes under a minute.
The ``dco`` bench showed the same at ff (46 CPU-minutes against 15 to 18 at tt and ss,
``doc/dco_benches.rst``).

Fix
---

Most of the extra iterations came from the TDC's dummy inputs, inverters whose outputs carried only their
own junctions. They are now gate capacitors of the same charge (``tdc_dummy_outputs.rst``), and the preset
session at ff took 5.6 minutes and 5.6 iterations a point. The settling and transistor runs hold the real
TDC as well, and they are still slow at ff. A 400 ns run of the settling deck at ff took 12,691 time
points with 735 rejected, 9.4 iterations a point, against 3.5 at tt over its whole run, where the 50 ps
step gives 8,000 points. With 1 fF on db in every sa_flop it took 12,286 points and 8.5 iterations a
point. The same 400 ns at ff with the models at 27 °C took 10,519 points with 12 rejected and 3.7
iterations a point, so it is the cold corner's faster devices that stiffen some node of the real TDC, and
a shunt of 10¹² or 10¹⁰ Ω on every node changed nothing. The node is db after all: it needs some 5 fF to
stop ringing, not 1 fF (last section). The transistor run reached 61 ns in its first 19 minutes at ff.

Run outside CI with a time-out of 100 minutes (``doc/loop.rst``), that revision took 61.8 minutes of
wall time and 83.4 CPU-minutes: presets 6.9 minutes, the settling run 23.5 and the transistor run 54.6,
with 12,440 time points, 983 rejected and 13.5 iterations a point. It gave 7.91 ppm, 23.3 ps, 12.42 mW,
6.76 % of model error, no cycle counted wrong and the correction towards lock, each within its row's limit.

Wire estimates and side-by-side presets
---------------------------------------

Every net of the cells now carries an estimated wire (``cells_wire_estimates.rst``), and the two preset
runs are two ngspice sessions side by side instead of one session that ran them in turn. Runs of
``signoff sim`` at ff with the bench in a scratch configuration with a time-out of 100 minutes, beside
four to eight other simulations on the 8-core machine (wall minutes of each session, CPU from the bench's
own child CPU line):

====================================  ==============  ==============  ==============
run                                   before          estimates       and presets
                                                                      side by side
====================================  ==============  ==============  ==============
presets                               6.9             6.5             4.1
settling run                          23.5            28.9            25.6
transistor run                        54.6            29.2            25.0
whole bench, wall                     61.8            35.7            29.7
whole bench, CPU                      83.4            51.5            52.8
settling run, iterations a point      9.4 (400 ns)    7.6             7.5
settling run, rejected points         735 (400 ns)    2,743           2,645
transistor run, iterations a point    13.5            6.7             6.65
transistor run, rejected points       983             0               0
====================================  ==============  ==============  ==============

The middle column still had the flop's complement inverter at 0.6/1.2 um. The last has it at 0.84/1.2 um,
with the rest of the flop as before. The settling run's wall time depends on the machine's load, and its
Newton iterations fell by a fifth. The estimates halved the transistor run's time. The presets side by
side saved 2.4 minutes of wall time for some 1.5 CPU-minutes of a second parse and operating point, and
their figures are the same (band 22, F = 135, 186.5 kHz a fine LSB).

The settling run is still some 2.2 times its tt figure in Newton iterations (7.5 a point against 3.4),
because db in every sa_flop rings at ff under the trapezoidal rule at 50 ps steps
(``cells_wire_estimates.rst``). 5 fF on db would bring its short deck from 9.2 to 4.3 iterations a point,
which is several times the wire of a compact flop and widens the aperture to some 50 ps, so it was not
taken. The bench therefore ends within its 30 minutes at ff with a margin of well under a minute on a
loaded machine, and takes about twice the CPU of its tt run.

The presets' settling of 20 ns stays. At ff the divider cycles that start 10 to 15 ns into the preset
runs read 0.3 to 0.5 LSB under the one that starts at 21 ns, as much as the scatter between neighbouring
divider cycles at 25 ps steps, so the waveform does not show the runs settled earlier.

Integration damping
-------------------

We tried to damp db's ringing in the settling deck with the trapezoidal rule's ``xmu`` (0.5 by default,
lower values lean towards backward Euler) and with the second-order Gear method. 150 ns of the settling
deck at ff (band 22, F = 135, the precharge devices at 1 µm), each run alone with ``ngspice -b`` and
signoff's init file beside the bench at ss:

=========================  ===========  ========  ==========  ==================
method                     time points  rejected  iterations  iterations a point
=========================  ===========  ========  ==========  ==================
trap, xmu = 0.5            5,016        277       46,648      9.3
trap, xmu = 0.3            5,190        337       53,121      10.2
trap, xmu = 0.1            5,288        372       56,649      10.7
gear, maxord = 2           5,188        348       50,653      9.8
=========================  ===========  ========  ==========  ==================

Every variant took more points and more iterations than plain trap, so the decks keep it. The transistor
deck, with no rejected points and 6.65 iterations a point, was not tried.

This revision
-------------

With the sense amplifier's precharge devices at 1 µm (``cells_wire_estimates.rst``), ``signoff sim
signoff/plevane.toml loop --corner ff`` took 25.7 minutes of wall time and 49.5 CPU-minutes (rusage of the
whole command), with two to four other simulations on the 8-core machine: presets 2.9 minutes, the settling
run 22.7 (67,142 points, 2,658 rejected, 7.5 iterations a point) and the transistor run 21.5 (9,354 points,
none rejected, 6.65 iterations a point), the two side by side. The same deck took 23.4 minutes on a lighter
load. It ends within its 30 minutes with a margin of some 4 to 7 minutes, not the 10 that were aimed at,
and its figures are in ``doc/loop.rst``.

In CI
-----

CI's run of b999e16 (``.ci/run`` on a clean clone, 8 cores, every bench of the configuration beside it)
stopped the bench at ff at its 30 minutes, after presets of 5.2 minutes, where ``signoff sim`` alone had
taken 25.7. Its five rows stand in ``signoff/pending`` again. At tt and ss that run took 3.8 and 3.5
minutes of presets, 14.7 and 19.1 of settling run and 20.8 of transistor run each, side by side.
