Bias core resistor with a false operating point
===============================================

The first core resistor was a ``sky130_fd_pr__res_xhigh_po_1p41``. Its body is a voltage-dependent
expression, and in the ``band_dac`` testbench at ss the operating point settled with the source node of the
core at 2.6e7 V, the core carrying a few nA and nbias at 0.52 V. The testbench printed ``i_base_ua`` = 4.15,
``dnl_max_lsb`` = 60.8 and ``latch_ok`` = 0. The same deck run without signoff's start-up file found the right
solution, so the result depends on the solver's path. The core resistor is now a ``res_high_po_1p41`` of
36 um, a plain resistor, and the same testbench at ss gives 291 uA and 0.2 LSB.

A DC run of the two resistors at 27 and 125 C also showed that the kit's xhigh_po keeps its value with
temperature in ngspice (8.57 and 8.55 kOhm), while high_po rises by 6 %. The filter resistor stays xhigh_po,
because both of its ends are held near 1 V and it needs 1 MOhm in little area.
