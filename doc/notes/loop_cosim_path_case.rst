Logic lost in a folder name with a capital
==========================================

A run of the ``loop`` bench in a scratch configuration, with its output folder under a path holding a
capital letter (``--out /tmp/.../loopL_ff``), failed at the settling run's second stop: ``meas tfb``
found no rise of fb. The log showed ``mismatched XSPICE/co-simulator input counts: 23/0`` for the logic's
d_cosim instance, so Icarus had started no module and the divider never counted.

Cause
-----

The path's case. The same compiled logic ran from a copy at a lowercase path and failed from a copy under
``/tmp/.../L/``. ngspice lowercases most of a netlist line, and we take it that the path in ``sim_args``
is lowercased with it, so that vvp finds no file.

Fix
---

None in the bench, which already fails loudly on the missing rise. Output folders are kept lowercase.
signoff's own folders (``build/signoff/plevane/spec/loop/C``) are.
