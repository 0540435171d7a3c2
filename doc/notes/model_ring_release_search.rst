Band search on a ring still held in reset
=========================================

The model bench at tt (``signoff sim signoff/plevane.toml model --corner tt``, cells as of this note) found
no lock at N = 16 from any of its three start phases. Each run ended in cal_fail after CHECK, with the
search at band 127.

The logic raises ``dco_en`` on the edge that starts the search, and the ring's release path holds r0..r3
low for 190 ns after ``en`` rises (the model bench's release run gives 190.2 ns at tt). The first search
step lasts 8 reference cycles, 160 ns, so it measures a stopped ring. A stopped ring reads a stationary
phase, which at N = 16 is exactly the target of 800 MHz, so the first step keeps bit 6. At tt band 64 at
F = 128 runs near 1 GHz, the target lies in band 39, and the search cannot come back below band 64. At
N = 12 and 14 the stopped ring reads as too fast, which happens to be the right answer there.

The logic's own testbench does not see this, because its plant starts the ring on the edge that enables
it. The model starts the ring ``ring_start`` after ``dco_en``, from the release run at each corner.

Fix, not made here because the logic and the ring are not the model's: either the sequencer enables the
ring while it waits for ready (the ring's release then ends long before the search), or it holds the first
search step until the release has passed, about 12 reference cycles at ss. The logic bench's lock cases
at N = 16 fail until then wherever band 64 at F = 128 lies above 800 MHz.

Outcome
-------

With the logic as it stood for the model bench's runs at tt and ss
(``signoff sim signoff/plevane.toml model --corner tt`` and ``--corner ss``), N = 16 locks from all three
start phases, after 330 to 421 cycles, with the ring's release of 190 ns at tt and 266 ns at ss in the
plant.
