Loop bench over its time at ff
==============================

At ff (-40 °C, 1.89 V) the ``loop`` bench does not finish within its 30 minutes, so CI's run of it at ff
fails by time-out. Run with a time-out of 100 minutes outside CI, its two preset runs took 20.3 minutes,
against 5.4 at tt and 4.1 at ss, and its settling run 32.6 against 9.4 and 11.7. Its transistor run
stopped converging at its first stop, at 9 ns ("Too many iterations without convergence"), wrote nothing
for 20 more CPU-minutes and was stopped, so the bench gave no figure (``doc/loop.rst``).

Cause
-----

The decks themselves are slow at ff. The preset session of two 42 ns runs of the DCO took 1,110 s of
transient at ff against 305 s at tt: 4,555 time points against 3,408, and 17.9 Newton iterations a point
against 5.4. A 10 ns run of the same deck outside the bench took 54 points a nanosecond and 17.4 iterations
a point. A 12 ns run of the transistor deck without the control script's stops converged through 9 ns, at
57 points a nanosecond, 15.8 iterations a point and 17 s of CPU a simulated nanosecond against 3.9 s at tt,
so its ten reference cycles alone would take over an hour. The operating point at ff needs true gmin
stepping after dynamic gmin stepping fails, which it does not at tt or ss, but that takes under a minute.
The circuit that needs the extra iterations was not found. The ``dco`` bench shows the same at ff
(46 CPU-minutes against 15 to 18 at tt and ss, ``doc/dco_benches.rst``).

Fix
---

None yet, and the row figures of the transistor run at ff are missing. The bench's parts that the corner
does not set are already short: the presets settle 20 ns and measure one divider cycle, and the
transistor run closes 30 to 45 ns after time zero and runs the ten reference cycles that the
specification asks for. Why the first stop does not converge at ff was not found either. The settling
run's lock figures at ff in ``doc/loop.rst`` come from its waveform, read afterwards with the bench's own
measurement.
