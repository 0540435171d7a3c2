Ring and phase buffers, second pass
===================================

The second pass of ``dco_ring`` and ``phase_buf`` answers three findings of the review of the first
loop: the phase buffers' first stage set the phase spacing (F4), the N starve bias was short and set
the ring's flicker noise (F5), and arrays drew one mismatch sample (F7). The ports are unchanged.

Design
------

- The buffer's first NMOS is four times wider (8/0.15 um) and its PMOS 20 um, for a delay sigma of
  0.7 ps at the ring's edges. Its P/N of 2.5 also returns the ring's 48 % duty cycle to 50 %.
- The N starve devices and the vbn diode are 1 um long (48/1 and 14/1 um), which cut the spread of the
  stage delays as well as their flicker.
- The ring inverters are narrower (17/9.6 um, cross couples 8.5/4.8 um) to make room for the
  buffers' gates, and the starve ratios are higher (P 1.76 times the diode, N 3.43 times the vbn
  diode) to keep 800 MHz near 0.5 mA. The cross couples stay at half the main inverters.
- The istarve decap is 84 MOS capacitors (28 pF) instead of 75, and every array carries mult.
- The TDC's split delay replica has the new N length and 0.32 of a ring stage's starve widths, and
  its load on rep1 is 0.42/0.9 um.

======================  ===============================  ===============================
device                  first sizing                     second pass
======================  ===============================  ===============================
P starve                156/0.7 um lvt                   176/0.7 um lvt
N starve                20/0.3 um                        48/1 um
vbn diode               6/0.3 um                         14/1 um
main inverter P/N       22.5/15 um                       17/9.6 um
cross couple P/N        11.25/7.5 um                     8.5/4.8 um
buffer first stage P/N  7/2 um                           20/8 um
istarve decap           75 x 10/4 um                     84 x 10/4 um
======================  ===============================  ===============================

Frequency against starve current
--------------------------------

``signoff sim signoff/plevane.toml ring --corner tt --at law=1 --at idac=0.25m,0.3m,...,1.1m``, the
same at ss and ff, and on ``benches/crossings.toml`` at ss_cold and ff_hot, schematic, with the
testbench's ideal sink at istarve and the real phase loads. Each current has its frequency in MHz and
the voltage of istarve in V.

============  =========  =========  =========  =========  =========  =========  =========  =========
corner          0.25 mA     0.3 mA     0.4 mA     0.5 mA     0.6 mA     0.8 mA     1.0 mA     1.1 mA
============  =========  =========  =========  =========  =========  =========  =========  =========
tt MHz              484        558        697        820        927       1094       1209       1252
tt V              1.107      1.083      1.041      1.006      0.974      0.919      0.871      0.849
ss MHz              470        541        664        762        838        945       1012       1036
ss V              1.069      1.041      0.992      0.951      0.913      0.848      0.792      0.766
ff MHz              537        622        778        922       1057       1290       1476       1553
ff V              1.187      1.166      1.129      1.098      1.070      1.022      0.980      0.961
ss_cold MHz         436        503        623        726        812        944       1034       1069
ss_cold V         0.847      0.828      0.793      0.764      0.737      0.691      0.650      0.632
ff_hot MHz          538        617        759        878        975       1115       1204       1236
ff_hot V          1.226      1.196      1.145      1.101      1.062      0.995      0.937      0.911
============  =========  =========  =========  =========  =========  =========  =========  =========

- At tt the law stays close to the first ring's. The ``ring`` testbench gives 529, 819 and 982 MHz
  at 0.28, 0.5 and 0.66 mA, where the first ring gave 513, 809 and 991 MHz with 12 fF standing in
  for the flop and divider inputs.
- At 0.25 mA the fastest conditions give 537 MHz (ff, -40 C, 1.89 V) and 538 MHz (ff, 125 C,
  1.71 V), under 600 MHz.
- At ss -40 C and 1.71 V the ring passes 1.0 GHz near 0.92 mA with istarve at about 0.67 V, and
  runs at 1069 MHz at 1.1 mA with istarve at 0.632 V. At ss (125 C) it reaches 1036 MHz at 1.1 mA.
- 1.2 GHz at ss -40 C is out of reach at 1.1 mA. A scratch ring with its diode and starve devices
  1.4 times wider (istarve 0.69 V at 1.1 mA) kept the same ratio of its frequency there to its
  frequency at tt and 0.5 mA (1.35), so the law would have to move up at every corner. That would
  put 800 MHz at tt under 0.45 mA and the ff corner near 600 MHz at 0.25 mA.

Power and phases at 800 MHz
---------------------------

The ``ring`` testbench (schematic) interpolates the current for 800 MHz and runs there at 100 steps a
cycle with the real loads: the PHY's clkbuf_16 behind 50 fF, and the TDC's flops, the divider and
15 fF on every phase. Without mismatch (``signoff sim signoff/plevane.toml ring --corner tt``, and ss
and ff):

======  ========  =========  =============  ================  ==========  ============  =======
corner  idac      f          spacing error  duty cycle        ring power  buffer power  istarve
======  ========  =========  =============  ================  ==========  ============  =======
tt      0.485 mA  803.6 MHz  0.07 ps        49.65 to 49.68 %  3.52 mW     3.69 mW       1.011 V
ss      0.552 mA  804.6 MHz  0.07 ps        50.30 to 50.33 %  3.29 mW     3.41 mW       0.931 V
ff      0.416 mA  803.8 MHz  0.10 ps        49.89 to 49.91 %  3.73 mW     4.16 mW       1.124 V
======  ========  =========  =============  ================  ==========  ============  =======

With mismatch, five samples at the same currents (``--samples 5 --at ifix=0.4847m``, ``0.5524m`` at ss
and ``0.4165m`` at ff), as a design check of the sign-off rows that the phases testbench judges:

======  =====================  =====================
corner  worst spacing error    duty cycle
======  =====================  =====================
tt      1.15 to 2.70 ps        49.44 to 49.95 %
ss      1.16 to 3.08 ps        50.11 to 50.64 %
ff      1.53 to 2.63 ps        49.60 to 50.22 %
======  =====================  =====================

The mean of the worst of eight slots at tt, 1.93 ps, puts the sigma of a slot near 1.1 ps, which
makes the worst of 120 slots about 3 ps against the budget of 6 ps. The ring's power is 0.02 mW over
its budget of 3.5 mW at tt. The buffers with their PHY loads take 3.69 mW against 5.5 mW.

Starve node pole
----------------

A 4 % step of idac at 60 ns, with istarve averaged over each period after it, gives the starve node's
time constant. With the first decap of 75 capacitors a scratch deck (real phase loads) gave 8.25 ns at
tt and 0.5 mA and 4.98 ns at ff and 1.1 mA, under the 5 ns that the loop design allows, so the decap
went to 84 capacitors. The ``ring`` testbench with ``--at law=2`` then gave 14.2 ns at ss and 0.25 mA.
At ff and 1.1 mA that run did not finish within its 30 minutes, and the scratch deck with the final
cells gave 5.46 ns there.

Split delay
-----------

The replica's N starve devices are now 15.4/1 um and its P starve devices 56/0.7 um, 0.32 of a ring
stage's. With the old load on rep1 (0.42/0.2 um) the ``tdc`` testbench gave 69.8 ps at tt against
T/16 = 78.1 ps, 73.4 ps with 0.42/0.5 um and 78.4 ps with 0.42/0.9 um, which is kept. At each corner's
current for 800 MHz (``--at ibias=0.5524m`` at ss and ``0.4165m`` at ff):

======  ============  ========  =========
corner  ibias         tau_s     tau_s / T
======  ============  ========  =========
tt      0.485 mA      78.4 ps   0.063
ss      0.552 mA      99.2 ps   0.079
ff      0.416 mA      65.4 ps   0.052
======  ============  ========  =========

The split delay still follows the ring only in part, a little less than before (0.077 and 0.057 at ss
and ff). Doubling the replica's switches (4/2 um) in copies of the same decks gave 71.6, 87.0 and
61.8 ps before any new trim, a spread of 1.41 from ss to ff against 1.52. We have not adopted it,
because it needs a new trim and the TDC sweep again.

Not done
--------

- Every figure here is from the schematic. Nothing was extracted.
- The flicker noise of the new N starve devices and vbn diode was not simulated. The gain is taken from
  their gate areas (6 to 48 um² for a starve device, 1.8 to 14 um² for the diode).
- Start-up from the stop state was run in scratch decks with simple phase loads at two conditions
  only (ss -40 C with 0.25 mA, ff -40 C with 1.1 mA), the first of them before the decap went from 75
  to 84 capacitors.
- The mismatch samples use the ``ring`` testbench's ideal sink, not the DACs with the PWM unit at
  k = 4, which the phases testbench covers.
- The TDC sweep was not run again with the new split delay.
- The crossings with the other passive corner (ss_rc_low, ff_rc_high, tt_rc_high, tt_rc_low) were
  not run.
