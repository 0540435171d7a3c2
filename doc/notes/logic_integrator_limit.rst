Acquisition integrator held beyond T/4
======================================

To keep the phase pull-in from winding up the integrator (the trim's start code is within about 1 LSB),
the acquisition gear first held its integrator while \|θ\| > 8. A vector run of ``tests/test_logic.py``
with the loop bench's presets 64 LSB from the lock code never locked: the proportional term held the
phase near θ = 22, beyond T/4, and the held integrator never moved. A band hop whose step is off by more
than about 11 LSB would do the same.

The integrator now takes theta limited to +-8. ``tests/test_logic_design.py`` checks that presets 64, 40
and 15 LSB off lock, and that the model locks from 48 starts.
