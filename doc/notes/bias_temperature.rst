Bias current over temperature, process, supply and passives
===========================================================

The plain beta multiplier gave a bias current proportional to 1/(mu Cox R^2), so it rose with temperature
and with the fast corners. The ``bias`` testbench printed 2.96 uA at ss, -40 C and 1.71 V and 6.94 uA at ff,
125 C and 1.71 V. The redesigned ``bias_bmult`` keeps its ports (VDD VSS en nbias ready) and the convention
that the reference device, a ``sky130_fd_pr__nfet_01v8`` of W = 1 um and L = 4 um with its gate at nbias,
sinks the bias current.

Design
------

The cell no longer makes a current and mirrors it into a diode. It makes the gate voltage directly, at the
top of a shunt regulator built around 257 narrow devices (W = 0.5 um, L = 4 um)::

    nraw = (1 + R2/R3) Vgs(xm25) + R2 (I(xm26) + I(xm27))

- Vgs(xm25) carries the threshold of the reference device's own type and length, so the process shift of
  the threshold cancels. The narrow width gives a slightly larger shift than the 1 um reference device has
  at low current, and the factor 1 + R2/R3 brings it up to the shift the reference device shows at 5 uA.
  The same term falls with temperature.
- I(xm26) is two scaled copies of the current of a beta multiplier in weak inversion, n VT ln 8 / R1.
  R2 I(xm26) is therefore a PTAT voltage set by a ratio of high_po resistors of one width, and it lifts the
  overdrive of the reference device as its mobility falls with temperature.
- With the high resistor corner the chain current falls, and Vgs(xm25) falls with the log of it. I(xm27) is
  taken from a device biased like the reference device, so it does not depend on the resistors, and
  R2 I(xm27) rises with the resistor corner by about the same amount. This is positive feedback with a loop
  gain of about 0.4, and xm28 caps the current of xm27 near 2.3 times its own so that the loop has no second
  operating point.

The resistor lengths, the width of xm26 and the width of xm27 were fitted on DC operating points at seven
process, supply and passive combinations, each at -40, 27 and 125 C. The sizes that sit on a model bin edge
were moved inside a bin first, because the threshold shift of the narrow device jumps at W = 0.55 um.

Results
-------

The figures below are the ``bias`` testbench's ``i_ref_ua`` (current of the reference device at 4 us),
``t_ready_us`` and ``bias_power_mw``, all from the schematic. The process rows come from
``signoff sim signoff/plevane.toml bias --corner P --at temp=T --at vdd=V``, so ss carries the high and ff
the low resistor and capacitor corner. The crossings come from ``signoff sim benches/crossings.toml bias
--corner C``. The load on nbias is 6 pF of gate.

======= ======= ============ ============ ============ ============ ============
process temp    i 1.71 V     i 1.89 V     ready 1.71 V ready 1.89 V power 1.89 V
======= ======= ============ ============ ============ ============ ============
tt      -40 C   4.969 uA     5.172 uA     1.12 us      0.99 us      0.112 mW
tt      27 C    4.831 uA     4.982 uA     1.17 us      1.09 us      0.135 mW
tt      125 C   4.977 uA     5.092 uA     1.19 us      1.16 us      0.167 mW
ss      -40 C   4.945 uA     5.152 uA     1.35 us      1.20 us      0.098 mW
ss      27 C    4.783 uA     4.937 uA     1.39 us      1.30 us      0.119 mW
ss      125 C   4.873 uA     4.989 uA     1.40 us      1.36 us      0.147 mW
ff      -40 C   4.999 uA     5.198 uA     0.93 us      0.82 us      0.131 mW
ff      27 C    4.906 uA     5.052 uA     0.99 us      0.93 us      0.158 mW
ff      125 C   5.102 uA     5.217 uA     1.01 us      0.98 us      0.195 mW
======= ======= ============ ============ ============ ============ ============

=========== ================================ ========= ======= ========
crossing    condition                        i         ready   power
=========== ================================ ========= ======= ========
ss_cold     ss, -40 C, 1.71 V, R and C high  4.945 uA  1.35 us 0.086 mW
ff_hot      ff, 125 C, 1.71 V, R and C low   5.102 uA  1.01 us 0.173 mW
ss_rc_low   ss, 125 C, 1.71 V, R and C low   5.010 uA  1.18 us 0.174 mW
ff_rc_high  ff, -40 C, 1.89 V, R and C high  5.229 uA  1.00 us 0.098 mW
tt_rc_high  tt, 27 C, 1.8 V, R and C high    4.915 uA  1.23 us 0.111 mW
tt_rc_low   tt, 27 C, 1.8 V, R and C low     4.967 uA  1.03 us 0.149 mW
=========== ================================ ========= ======= ========

At the tt corner itself (1.8 V, 27 C) the testbench prints 4.908 uA, ready at 1.13 us, settling at 0.88 us
and 0.127 mW. The current stays within 4.78 to 5.23 uA, -4.3 % to +4.6 % of 5 uA, against the design aim of
+-8 % and the limit of +-15 %. ``t_settle_us`` (nbias within 1 mV of its final value) is below
``t_ready_us`` in every run, by 0.12 us at least (ff, -40 C, 1.89 V). The filter corner from ``bias_noise``
lies between 10.36 and 19.20 kHz over the corners and crossings for loads of 3.5, 4.5 and 6 pF, and its
``bias_noise_uv`` (nbias noise from 10 kHz to 25 MHz with 4.5 pF) is 42.3 to 50.6 uV. The previous bias gave
46.9 uV at tt in the same testbench, against 45.7 uV now. At 1 MHz the density rose from 1.7 to 3.0 nV/rtHz
at tt.

What is left
------------

- The supply is now the largest term: 1.71 to 1.89 V moves the current by 3 to 4 %. The drain of xm8 follows
  VDD and its DIBL moves the PTAT voltage by about 1.5 %, which the output stage and the sense loop scale up.
  On an earlier scratch version of the core (L = 4, 1 uA a branch) an lvt cascode with its gate at ng cut
  the supply term from 2.6 % to 1.2 % at tt, but left xm8 only 63 mV of drain voltage at 27 C, which is
  too little at 125 C. It was not carried over.
- Over temperature the current is lowest near 27 C and 2 to 4 % higher at both ends, a curvature that the
  PTAT and threshold terms do not cancel.
- A mismatch run of four fixed-seed samples at tt (``--samples 4``) gave 4.74 to 5.05 uA with a sigma of
  0.13 uA (2.6 %). It ran on these sizes before the drain and source areas of the W = 2 um PMOS units were
  corrected. The sense device xm27 and the copies xm26 are the likely largest terms and were not enlarged.
- The filter resistor is a ``res_xhigh_po``, whose temperature coefficient the model gives but ngspice does
  not apply to it, so the filter corner over temperature rests on the model as simulated.
