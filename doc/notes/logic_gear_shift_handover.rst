Frequency error left at the gear shift
======================================

We closed the loop of ``model/logic.py`` around the phase-domain plant of ``tests/test_logic.py`` from the
48 starts of ``tests/test_logic_design.py`` (N = 12, 14 and 16, 3 and 10 ps of jitter, eight start
phases). With the gear shift after 16 reads within \|θ\| <= 1 and no other rule (``SHIFT_CHANGES = 0`` and
``BOOST = 0`` in the model), the integrator loaded at the shift lay a median 0.79 LSB and at most 1.58 LSB
from the lock code. 38 runs lost lock and 18 never locked within 700 cycles. The tracking gear's
proportional step (6/64 LSB at N = 16) holds about 0.1 LSB of frequency error, and its integral step of
1/128 of that takes over a thousand cycles to remove 1 LSB, while the phase walks past T/4.

The window closed while the phase drifted through the two bins beside the lock point. A drift of 2 units
in 16 cycles is 1 LSB, and the mean of the applied words carries it. An earlier attempt that required as
many reads of +1 as of -1 failed another way: where the lock code falls between two whole-LSB words, the
acquisition gear settles into a limit cycle of uneven duty that never balances, and a run timed out.

- The window now needs 3 sign changes among its 16 reads, so the phase has swung about the lock point.
  A window without them starts again.
- On each entry to the tracking gear, the integral step starts 64 times its value and halves every 16
  cycles, with p doubled meanwhile. Lock is asserted only after the step is back at its value. With the
  integral boosted but p at its value, some runs locked hundreds of cycles late, because the phase was
  left a few units off and the tracking gear slews it back slowly.
- Override gains apply as written, without the boost.

With these rules the same 48 runs left a median 0.25 LSB and at most 1.22 LSB at the shift, all locked
and none lost lock.
