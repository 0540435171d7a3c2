Fine DAC trim and quarter cells
===============================

Every fine cell is mirrored from ``nfine``, a diode of eight unit devices that carries 0.325 of the band
DAC's copy current, so a unit is a fixed 0.254 % of the band current. A trim cell is an eighth of a unit and
the quarter cell a quarter of a trim cell, all at the unit's overdrive.

Source length
-------------

The first sizing gave the trim source W = 0.42 um and L = 93.5 um and the band DAC's bit-0 copy L = 22.4 um.
A DC check at tt stopped with "could not find a valid modelname": the kit's continuous models for
``nfet_01v8`` end at L = 20.2 um. The trim source is now a stack of five devices of 18.7 um, the quarter
source a stack of twenty, and bit 0's copy two devices of 11.2 um.

Switching charge
----------------

A steered cell's tail (the switch sources and the top of its source stack) sits at VDD less the dump
switch's Vgs while the cell is dumped, and at ``iout`` while it is on. At 0.04 to 0.2 uA the dump switch is
deep in weak inversion, so the tail rose to 1.11 V against 1.0 V at ``iout``. Each turn-on then drew the
tail's charge, and the stack's own channel charge behind it, from the source instead of from ``iout``.

In a scratch transient at tt (schematic, band code 40, all four windows open) the quarter cell's current
through its output switch ramped over six states after turn-on, and the per-state charge of the whole
fine DAC ramped from 0.35 to 0.72 uA where 1.5 uA was due. The loss was several states of a trim cell and
some 20 states of the quarter cell per window.

The trim and quarter switches are now driven from 0 to ``nsw`` rather than to VDD. ``nsw`` is a unit device
at 1.6 times the unit current with 0.85 pF of gate capacitance, so it sits a little above ``nfine`` and
tracks the sources' overdrive. Both switches then stay saturated and hold the tail at one voltage in
either state. They are L = 0.5 um, which keeps the difference from drain-induced barrier lowering to about
10 mV between the 0.3 V and 1.1 V that the two drains see. The same transient then showed a turn-on loss of
0.1 state for each trim cell and 0.2 state for the quarter cell over the whole window, and both tails
steady within 10 mV.

At the top band the overdrive reaches 0.74 V at ss and -40 C and ``iout`` falls to about 0.6 V, so the output
switch leaves saturation and the loss returns there. The top band serves only the range at the slow
corner and the search's end checks, where the trim and quarter cells do not matter.

Measured cells
--------------

fine_dac reads every cell as the step in the fine DAC's current between steady states with and without
it, at band code 40 (about 0.5 mA).

===============================  ==========  ==========  ==========
fine_dac (schematic)             tt          ss          ff
===============================  ==========  ==========  ==========
thermometer unit, % of I_band    0.2508      0.2473      0.2539
PWM unit, % of I_band            0.2505      0.2469      0.2534
trim cell, % of I_band           0.0300      0.0292      0.0311
quarter cell, % of I_band        0.00666     0.00644     0.00681
unit over trim                   8.36        8.47        8.16
trim over quarter                4.50        4.53        4.57
worst charge per cycle           0.17 LSB    0.25 LSB    0.14 LSB
===============================  ==========  ==========  ==========

The trim stacks of five devices run 2 to 6 % short of an eighth of a unit and the quarter stack of twenty
11 to 12 % short of a quarter of a trim cell, because the upper devices of a stack see body effect. The model takes the
measured charge per count, so the ratios need not be exact. The last row is the worst difference, over the
10 judged cycles at N = 16, 14 and 12, between a cycle's charge and its windows' counts times the cells'
charges per state, in LSB of that N.
