False unknowns from $isunknown in Icarus
========================================

The reset test first checked ``$isunknown`` of the concatenation of every output. In Icarus 13 it reported
60 unknown samples while a ``%b`` print of the same concatenation, and ``$isunknown`` of each output alone,
showed none. A small module confirms it: ``$isunknown({b, a})`` returned 1 for two fully known vectors of
6 and 31 bits. The bench now assigns the outputs to one 62-bit vector and tests ``^outputs === 1'bx``, which
is unknown if any bit is X or Z. The test was checked by removing the reset of ``j``, which it reports.
