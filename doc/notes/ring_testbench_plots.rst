Ring testbench vectors and scratch runs
=======================================

The first run of the ``ring`` testbench printed ``f_low_mhz`` only. Vectors made by ``let`` belong to the plot
that is current, and each ``tran`` after ``reset`` opens a new one, so the half-supply level computed in the
first section no longer existed in the next two and their measurements failed. Every section now computes
its own level from ``v(vdd)``.

Plain ngspice runs of the same netlist gave 848 MHz at 0.5 mA where ``signoff sim`` gave 821 MHz. signoff
runs ngspice in the HSPICE compatibility mode (``hs a``), which treats the kit's models differently.
Scratch runs must set ``ngbehavior=hsa`` in their ``.spiceinit`` to agree with the testbenches.
