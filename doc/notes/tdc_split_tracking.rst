tdc split delay over corners
============================

The split delay should stay at T/16 at every corner once the loop has set the starve current for
800 MHz. We found that current from short runs of ``dco_ring`` with its phase buffers (0.485 mA at tt,
0.532 mA at ss, 0.426 mA at ff) and ran the tdc with the phases held still at each one:

======  ===========  =========
corner  tau_s        tau_s / T
======  ===========  =========
tt      78.5 ps      0.063
ss      96.5 ps      0.077
ff      71.6 ps      0.057
======  ===========  =========

The two starved edges follow the ring only in part, because their switches and the split clock inverter
slow down at ss while the ring is held at 800 MHz. The lock point moves by under 20 ps and the bins beside
it become 59 and 97 ps wide at ss. This is still open. Wider switches on the starved inverters, so that
the starve devices alone set the edges, are the next step.
