Icarus crash on a queue argument
================================

The acquisition helper of ``tb/tb_plevane_ctrl.sv`` first took its phase errors as a task argument of type
``int values[$]`` and read ``values.size()``. vvp from Icarus 13 crashed with a segmentation fault while
setting up the run (``dobject_size_compiletf`` on an automatic queue), so no test ran. The phase errors are
now written to a queue declared in the module before each call, and the task reads that queue.
