Tracking step too small to be seen by the bench
===============================================

We checked ``tb/tb_plevane_ctrl.sv`` by planting slips in copies of the RTL. A reversed sign of the
tracking gear's integral step still passed, because the bench used a step of 1/64 LSB, which moves
``floor(N * fraction)`` by a quarter of a count at N = 16 and so leaves ``j`` unchanged over the few
cycles checked. The bench now uses a step of 1/16 LSB (one trim count at N = 16), and the same slip
fails four checks. Of the 20 planted slips, two still pass the bench. Ties in the slot search going to the
highest slot matter only for codes with two or more bubbles, and ``tests/test_logic.py`` catches them on
random codes. A window of 5 instead of 4 is equivalent, because no decoded phase error lies between 4 and 8.
