Mismatch samples of the ring sessions
=====================================

The ring runs of the dco, fine and phases benches go into ngspice sessions, and the code bits that change
between the runs of a session get a kit buffer for each pattern of levels. A session of one run therefore
holds two code buffers, and a session of two runs three or more.

What the run showed
-------------------

In the first sample of the phases bench at tt the anchors at F = 128 read band 32 at 739.16 MHz and band
38 at 788.08 MHz. Their law put band 39 at F = 148 at 799.74 MHz, and the phases run of that code measured
817.34 MHz, 2.2 % faster. Without mismatch the same law had missed by 0.2 %.

Cause
-----

The kit draws its mismatch when ngspice expands each device, in the order of the deck, from the seed that
signoff sets. The code buffers stood in front of the bias, the DCO and its loads. The anchors' session
held one buffer more than the phases run's, so every device of the DCO drew another value, and the two
sessions simulated two different samples.

Fix
---

The code buffers now come last in every ring session, after the divider, so the bias, dco_core, the phase
buffers and their loads, and the divider draw the same values in every session of a run. With that the
first phases sample at tt put band 39 at F = 108 at 799.73 MHz by the anchors' law and measured
802.38 MHz. The DC deck and the fine bench's charge deck are other netlists and still draw other samples,
which is why their currents are used only as ratios.
