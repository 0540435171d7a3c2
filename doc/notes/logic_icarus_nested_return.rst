Icarus crash on a return inside nested loops
============================================

The first version of ``q_for`` in ``tb/tb_plevane_ctrl.sv`` returned from inside two nested ``for`` loops of
an automatic function. vvp from Icarus 13 stopped with a segmentation fault in ``of_FORK`` on the first
call, before any check had run. A ten-line module with the same function and a clock crashes the same way.
The function now scans with a single loop, keeps the first match in a variable and returns once after the
loop. ``make -C tb test`` runs the bench to its PASS line.
