Wire estimates on every net
===========================

Most inner nets of the cells carried only their devices' gates and junctions, and so did some nets
between blocks (the logic's code lines, the divider's state to the TDC, vbn and the fine DAC's window
state). Layout gives every net a wire, and a net with gates alone is stiff for ngspice at the cold fast
corner. Every net of ``cells/*.sp`` now carries a plain capacitor to VSS, named after its net in each
cell's ``WIRE ESTIMATES`` section. Flattened, ``plevane_core`` held 882 nets without a capacitor and now
holds none. ``tests/test_cells.py`` flattens every cell and fails on a net without a capacitor, leaving out
the supplies and the cell's own ports, which the level that routes them must cover.

Values
------

We sized each estimate by the net's length:

====================================================  ======================================================
nets                                                  estimate
====================================================  ======================================================
stack nodes and short local nets                      0.5 fF
other inner nodes of a compact cell                   1 fF
sa_flop's db, on, op and ckb                          1 fF
latch and decoder outputs to their cell or window     2 fF
phase_buf's mid, inner enable nets of bias and ring   2 fF
logic buffers to the DCO's code latches and bias      10 fF
fine DAC's buffered state, ckn and nsw                10 fF
divider state to the TDC                              10 fF (s3..s0), 5 fF (s43..s40)
dco_core's s3..s0 to the fine DAC                     10 fF
vbn from the ring to the TDC                          20 fF
nfine along the fine DAC's 35 cells                   30 fF
d2                                                    5 fF, so 10 fF in all with div_mod68's own 5 fF
====================================================  ======================================================

The band DAC's main source drains take 1 to 5 fF by the share of the unit array that they span, and its
load lines 10 fF each.

Resizing
--------

The wire on db slowed the complement inverter's rise, and the ``sa_flop`` bench's aperture at tt widened
from 16 to 22 ps, all of it on falling data (window 9.6 to 31.6 ps after the clock against 13.8 to 29.8 ps).
The other new capacitors of the flop moved it by 2 ps at most. We sized the inverter again at tt with all
the flop's estimates in place and the first precharge devices of 0.5 um:

================  ===========  ==============
PMOS / NMOS (um)  aperture     d pin
================  ===========  ==============
0.6 / 1.2         22 ps        3.22 fF
0.84 / 1.2        17.8 ps      3.53 fF
0.8 / 1.6         16 ps        4.08 fF
0.9 / 1.8         16 ps        4.50 fF
================  ===========  ==============

0.8/1.6 kept the aperture, but its faster fall of db made the cold fast corner stiff: 60 ns of the
``loop`` bench's transistor deck at ff took 11.1 Newton iterations a point with 154 rejected, against 6.7
and none at 0.6/1.2 and 6.7 and none at 0.84/1.2. The inverter is now 0.84/1.2 um. Its wider PMOS moves
the falling data's window later by about 4 ps, so a phase that falls up to 4 ps later against the clock
is still read low. That is the side on which the TDC misread falling phases at ss and -40 °C, a case that was not run
again here. The dummy flop inputs of ``tdc`` follow the d pin with a 0.955 um PMOS gate.

The ``tdc_sweep`` bench at tt then read 176 bad steps, where it had read none. Its even and odd reference
edges, 664 ps apart, decoded about 3 units of T/32 apart at the same positions. The sweep leaves the flops
some 330 ps of low clock, and with 1 fF on on and op the 0.5 um precharge devices no longer brought them
back to VDD in that time, so each decision biased the next (75 edges of the sweep: 3.0 units between even
and odd edges, 1.0 with the old flop, with 0.5 um precharge devices and no wire on on and op, or with 1 um
devices and the wire). The precharge devices are now 1 um, and the sweep reads no bad step. Their drains
load on and op, and the aperture grew by another 1.8 ps at tt. A reference at 50 MHz leaves the flops 10 ns
of precharge, so the loop itself did not need them.

The split delay's replica gained wire on refb, rep1 and rep2, and tau_s at tt rose from 78.3 to 84.8 ps
with the trim gate on rep1 shortened to L = 0.6 um. Without the trim gate, rep1's wire alone gave
76.5 ps, and with the flops' wider precharge devices on ck it is 78.2 ps.

Figures after the change (``signoff sim signoff/plevane.toml BENCH --corner C``, schematic):

=======================  ===============  ===============  ===============
figure                   tt               ss               ff
=======================  ===============  ===============  ===============
sa_flop aperture         16 to 19.6 ps    24 to 28.6 ps    14 to 14 ps
sa_flop clock to q       147.8 to 163 ps  200 to 225 ps    116 to 126 ps
sa_flop offset           -114 to -89 mV   -79 to -49 mV    -145 to -125 mV
sa_flop d pin            3.25 to 3.52 fF  3.14 to 3.40 fF  3.32 to 3.60 fF
tdc errors               0                0                0
tdc tau_s                78.3 to 78.2 ps  99.4 to 99.2 ps  64.8 to 64.8 ps
dummy_charge             0.13 %           0.51 %           0.15 %
tdc_sweep                0 bad steps
=======================  ===============  ===============  ===============

The sweep at tt took 17 CPU-minutes and gave no whole-cycle error and tau_s/T = 0.0631.

Newton iterations
-----------------

The wire does not remove the stiffness at ff. ngspice at ff and -40 °C cuts its step at nearly every edge
of the phases that reach the flops, because db then switches within a few ps, far inside the 25 to
50 ps steps of the loop bench, and the trapezoidal rule rings on it. At 27 °C the same deck takes fewer
than half the iterations. db stops ringing only with some 5 fF on it, which is several times the wire of a compact
flop and widened the aperture to 52 ps at tt (0.8/1.6 um), so db carries its 1 fF.

150 ns of the ``loop`` bench's settling deck at ff (band 22, F = 135), the TDC on transistors and the DCO
behavioural, and 60 ns of its transistor deck, each run with ``ngspice -b`` and signoff's init file:

===========================================  ==============  ========  ==========
deck                                         iterations a    rejected  transient
                                             point
===========================================  ==============  ========  ==========
settling, before (no estimates, 0.6/1.2 um)  10.5            346       175 s
settling, after (estimates, 0.84/1.2 um)     9.2             271       155 s
settling, after, models at 27 °C             3.8             6         50 s
settling, after, 5 fF on db                  4.3             14        52 s
transistor, before                           13.3            253       641 s
transistor, after                            6.6             0         272 s
transistor, after, 5 fF on db                5.7             0         248 s
===========================================  ==============  ========  ==========

The estimates halve the transistor deck's iterations, and most of what remains there is not db. The
settling deck, whose phases reach the flops from ideal sources at 50 ps steps, keeps most of its excess.
The ``tdc`` bench itself, with its 5 ps step limit, is not stiff at ff: 3.47 iterations a point before and
3.40 after, none rejected.

The 0.8/1.6 um comparison above was run without signoff's init file, like the two runs it was set against.
