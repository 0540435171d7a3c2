Bare outputs of the TDC's dummy inputs
======================================

Every deck that holds the ring's phase loads ran at ff (-40 °C, 1.89 V) with about three times tt's Newton
iterations a time point. That put the ``loop`` bench over its 30 minutes at ff and the ``dco`` bench at 46
CPU-minutes there (``loop_ff_run_time.rst``).

Cause
-----

The dummy flop and divider inputs that ``tdc`` places on the phases were inverters whose outputs drove
nothing. Each output node held only its own drain junctions, and at ff the inverter swings it rail to rail
well inside one time step. We cut the preset deck of the ``loop`` bench at ff (band 22) to a 6 ns run of
the DCO and changed one thing at a time (``ngspice -b``, one thread, 25 ps steps):

==============================================================  ====================  ========
deck                                                            iterations a point    rejected
==============================================================  ====================  ========
as built                                                        15.5                  37
without the PHY strobe drivers                                  15.2                  37
without the flop and divider dummies                            5.5                   0
each dummy output with the gate that db drives in a flop        14.3                  31
the same gate and 1 fF on each dummy output                     6.7                   0
5 fF on each dummy output                                       5.9                   0
==============================================================  ====================  ========

A run of the as-built deck with gear integration ran longer than the trapezoidal one and was stopped.
The gate and 1 fF were not enough at band 0, where the phases' edges are slowest. The ``dco`` bench's run of
band 0 at F = 0 at ff took 14.9 iterations a point with them and 6.9 without any dummy (30 ns runs of the
bench's own session deck). A 10¹² Ω shunt on every node (``.options rshunt``) changed nothing there.

Fix
---

The dummies are now gate capacitors: each device has its drain, source and body on its own rail, so no
node of a dummy switches. The flop dummy keeps the flop's three gate widths with the inverter's two widened
by 15 % for the Miller charge of the real inverter, and the divider dummy is 1.9 and 0.95 µm of PMOS and
NMOS gate. The ``tdc_dummies`` bench swings each pin rail to rail from an ideal source and compares the
charge (``signoff sim signoff/plevane.toml tdc_dummies --corner C``):

======  ======================  ==========================
corner  flop dummy against d    divider dummy against ck
======  ======================  ==========================
tt      0.17 %                  6.3 %
ss      0.18 %                  8.9 %
ff      0.45 %                  6.8 %
======  ======================  ==========================

The divider's clock pin takes 5.48 fC on a rising edge and 6.18 fC on a falling one at tt, and the dummy
5.83 fC on both, as the inverter dummy before it took 5.74 fC. We also tried 1 fF on the real flop's db
node, which would have needed the same on the dummies: it widened the flop's aperture from 16 to 28 ps at
tt (``sa_flop`` bench), so the flop was left as it was.

With the gate capacitors, the ``dco`` bench at ff took 24.2 CPU-minutes against 46.4 on the inverter
dummies, its session of band 0 at F = 0 6.7 iterations a point, the ``loop`` bench's presets at ff 5.6
minutes against 20.3, and the ``model`` bench's block runs at ff 8.0 CPU-minutes against 19.6 (runs of
``signoff sim`` at ff on this revision, against the records of the previous one).
