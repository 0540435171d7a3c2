K window and an alias at twice the frequency
============================================

An end band case of ``tb/tb_plevane_ctrl.sv`` first scaled a table of 4.8 MHz bands so that band 0 at
F = 60 gave 800 MHz. Its upper bands then ran above 1.2 GHz, where the search at N = 16 reads the
frequency modulo 16 fref, and the logic locked at 1.6 GHz with lock asserted. The gain trim measured K
at exactly twice its expected value, which the window of half to twice accepts.

The bench's table was the fault: the DCO's bands stay below 1.2 GHz at every corner of the plan, where
the search has no alias. The case now uses 2 MHz bands. The window is kept as the plan gives it, but its
upper edge does not catch an alias at twice the frequency, so it cannot stand in for the search at N = 16.
