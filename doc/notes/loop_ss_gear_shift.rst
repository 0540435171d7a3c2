Settling run at ss without lock
===============================

CI's run of the ``loop`` bench at ss failed with "the settling run did not raise lock by 3.60 us". The
settling run closes half a DCO cycle from the lock point and must assert lock by 2.6 µs, so that the
microsecond of lock figures fits before its stop at 3.6 µs. On that revision it never left the
acquisition gear.

Cause
-----

The gear shift needs 16 reads in a row with |θ| ≤ 1. At ss the bin below the lock point is narrow, and
the acquisition gear's swings reach past it. We read the bins of the transistor TDC from the settling
run itself: the lateness of the lock point at each sampling instant (p0's edges from the behavioural
DCO's phase, the flops' sampling offset of 30 ps) against the θ that the logic read there.

=======  ===============  ===============  ===============
θ        tt               ss               ff
=======  ===============  ===============  ===============
+1       -38 to 19 ps     -20 to 58 ps     -52 to 3 ps
-1       -1 to 71 ps      43 to 96 ps      -19 to 62 ps
-4       from 88 ps       from 92 ps       from 102 ps
=======  ===============  ===============  ===============

At tt the split lies at the lock point and the -1 bin spans some 75 ps, close to T/16. At ss the split
lies some 55 ps late and the -1 bin spans only some 42 ps, because τs is 1.27 T/16 there (99 ps at the tt
bias, ``tdc`` bench) and the split flop's clock is slower than the phase flops'. The acquisition gear's
swings about the split are some ±50 ps, so every few swings one read lands in slot 2 (θ = -4) and the
window of 16 reads starts again. The model's TDC has the corner's τs but ideal phase flops, and it locks
from the same start in 60 to 76 cycles for any τs from T/16 to 0.1 T, so the narrow bin is a property of
the transistor TDC at ss. The margin is a matter of a few ps, which is why small changes in the flop
(wire estimates, precharge devices) moved the lock time from 1.49 µs to none.

Fix
---

The sense amplifier's precharge devices are 1 µm (``cells_wire_estimates.rst``), so that on and op are
back at VDD well before the flop's next clock. With them the settling run at ss locked, with the -1 bin as
above:

- 58946e5, precharge devices of 0.5 µm: no lock by 3.6 µs (CI).
- This revision: tracking from 1.71 µs, lock from 2.35 µs, 16.3 ppm and 43.2 ps over the last
  microsecond.

The margin is still thin, 0.25 µs before the latest lock that the run's stop allows, where the runs at tt
and ff locked at 1.57 and 1.27 µs. A lasting fix brings the split delay at ss nearer T/16 (the replica's
unstarved share of τs) or the gear shift's window tolerant of a single read of θ = ±4. Neither was done
here, because each moves τs or the logic at every corner and needs the model's corner parameters
measured again.
