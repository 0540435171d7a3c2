Gear shift taken too early
==========================

The first behavioural loop runs (``loop_scaffold`` at tt) shifted to tracking once \|θ\| had stayed within 4
(two T/16 bins) for 16 cycles. θ = ±4 covers the whole slot next to the lock point, so the 16-cycle mean of V
that is loaded into the integrator still held the acquisition transient, and it was 2 to 5 LSB off. The
tracking gear corrects 1/N LSB a cycle through its proportional step and a fraction of that through its
integrator, so the phase walked away after the shift. A cycle model of the logic gave the same result in all
of 20 seeded starts. The shift now needs \|θ\| = 1 (the two bins beside the lock point) for 16 cycles, which
left 0.4 LSB median and 0.7 LSB worst in the same model.
