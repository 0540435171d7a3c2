Array element as a task output in Icarus
========================================

The register test of ``tb/tb_plevane_ctrl.sv`` read all eight registers with
``apb_read(address, snapshot[index])`` in a loop. In Icarus 13 GAIN0 read as X and later registers as
the values of others, while the same reads into a local variable gave the right values. The task now
reads into a local variable and copies it into the array.
