Runs of the dco, fine and phases benches
========================================

Every figure here comes from the schematic (``cells/*.sp`` of this revision, with estimated wire loads),
run through ``signoff sim`` on the 8-core machine while other simulations kept it loaded (load average 10
to 14). CPU is the bench's own total of ngspice's CPU time, from the line ``CPU of the simulations`` in
its log. The methods are in ``doc/notes/bench_methods.rst`` and the run time in
``doc/notes/bench_run_time.rst``. The dco, fine and phases benches run in CI from
``signoff/plevane.toml`` (sections "Runs in CI form"), and their runs in the other sections were made
with their earlier methods, while they stood in ``benches/long.toml``. A run named "no mismatch" used
``--samples 0``, which leaves the mismatch rows out of signoff's verdict, so its verdicts below are
ours, against the specification's limits.

Runs in CI form
---------------

dco
~~~

The dco bench as CI runs it, from ``signoff/plevane.toml``, in one ngspice session with the PHY's strobe
drivers as gate equivalents, every ring node and ``div_tspc2``'s output held through the operating point,
and runs 2 % or less apart in current taken as one point of the law (``doc/notes/bench_methods.rst``).
Commands: ``signoff sim -j 1 signoff/plevane.toml dco --corner C``, one corner at a time, beside one phases
run of ours and one to four simulations of other work (load average 1.4 to 6.5 on 8 cores). Runs counts
the whole-cycle runs and the anchors, and CPU is the bench's ``CPU of the simulations`` in minutes.

======  ===========  ===========  ===========  ==========  ==================  ===========  =====
corner  f_bottom     f_top        overlap_min  table_err   least pair          runs         CPU
======  ===========  ===========  ===========  ==========  ==================  ===========  =====
tt      454.24 MHz   1269.74 MHz  4.494 %      0.039 %     12 and 13           14 and 2     11.00
ss      438.87 MHz   1039.16 MHz  3.291 %      0.037 %     47 and 48           12 and 2     12.18
ff      527.65 MHz   1630.76 MHz  4.335 %      0.209 %     4 and 5             6 and 2      8.79
======  ===========  ===========  ===========  ==========  ==================  ===========  =====

signoff met dco_bottom, dco_top and band_overlap at every corner. Every figure comes from direct runs of
its codes. At tt the deciding pairs were 12-13 to 15-16 and 37-38, whose ranked overlaps lie within
0.026 points of each other (4.514 to 4.540 %). At ss they were 15-16, 46-47 and 47-48, and at ff 4-5 and
23-24. Of the CPU, the DC deck took 0.57, 0.86 and 2.02 minutes at tt, ss and ff, and reading the ring
deck 0.27 to 0.39. An operating point took 1.7 to 7.4 s at every corner.

phases
~~~~~~

The runs below are of the present start, in which each run starts as a load leaves the DCO
(``doc/notes/bench_methods.rst``). Commands: ``signoff sim -j 2 signoff/plevane.toml phases --corner tt
--samples 2`` and ``signoff sim -j 1 signoff/plevane.toml phases --corner C --samples 2`` at ss and ff,
which also run the row duty_low_cold at -40 C. The load average was 1.4 to 6.6 on 8 cores.

==========  ======  ===========  ==========  ==========  ==========  ===========  ==========  =====
corner      sample  spacing_err  duty_min    duty_max    f_mhz       code         law         CPU
==========  ======  ===========  ==========  ==========  ==========  ===========  ==========  =====
tt          1       2.800 ps     49.408 %    49.842 %    801.34      38, F 132    799.65      3.19
tt          2       3.589 ps     49.331 %    49.966 %    802.53      36, F 132    800.63      2.98
tt -40 C    1       2.776 ps     48.956 %    49.380 %    802.14      37, F 124    799.58      2.75
tt -40 C    2       3.441 ps     48.901 %    49.512 %    802.13      34, F 140    799.64      2.76
ss          1       3.492 ps     50.056 %    50.544 %    800.78      48, F 132    799.68      1.67
ss          2       4.222 ps     49.901 %    50.645 %    801.04      46, F 132    799.64      1.89
ss -40 C    1       3.573 ps     48.315 %    48.797 %    801.83      52, F 140    799.71      2.05
ss -40 C    2       3.593 ps     48.212 %    48.870 %    802.90      49, F 132    799.97      1.59
ff          1       1.801 ps     49.599 %    50.091 %    802.47      25, F 116    800.59      2.99
ff          2       3.238 ps     49.592 %    50.176 %    801.24      23, F 108    799.50      2.85
ff -40 C    1       1.801 ps     49.599 %    50.091 %    802.47      25, F 116    800.59      2.84
ff -40 C    2       3.238 ps     49.592 %    50.176 %    801.24      23, F 108    799.50      2.70
==========  ======  ===========  ==========  ==========  ==========  ===========  ==========  =====

signoff met phase_spacing, duty_low, duty_high and duty_low_cold in every run. The ff corner already
stands at -40 C, so its cold rows repeat it. A run took 1.6 to 3.2 CPU-minutes. Without mismatch at tt
(``--samples 0``) the new start moved the chosen code (35, F 148) from 800.62 to 801.91 MHz, the spacing
error from 0.225 to 0.227 ps and the duty cycles from 49.641 to 49.665 % to 49.642 to 49.664 %. The
earlier figure comes from a run of the bench before the change on the same cells.

Runs of the earlier start
~~~~~~~~~~~~~~~~~~~~~~~~~

These runs were made before the phases runs started as a load leaves the DCO, with the window flops in
whatever state the operating point left them, from ``signoff/plevane.toml`` on the same cells
(schematic, with estimated wire loads), one ngspice session a run (``doc/notes/bench_methods.rst``). The machine was
loaded by four to ten other simulations (load average 4.7 to 10.6 on 8 cores). ``signoff sim`` takes
``--samples 0`` or 2 and more, not 1, so each corner ran its first two samples:
``signoff sim -j 2 signoff/plevane.toml phases --corner C --samples 2``, then ``--samples 5`` at tt and
``--corner ss --at temp=-40 --samples 5``. Code is band and fine word, "law" the frequency that the
anchors' law gave it, and CPU the run's ngspice CPU in minutes (``CPU of the simulations``).

==========  ======  ===========  ==========  ==========  ==========  ===========  ==========  =====
corner      sample  spacing_err  duty_min    duty_max    f_mhz       code         law         CPU
==========  ======  ===========  ==========  ==========  ==========  ===========  ==========  =====
tt          1       2.792 ps     49.425 %    49.859 %    800.64      38, F 148    800.00      2.47
tt          2       3.576 ps     49.353 %    49.980 %    800.47      36, F 140    799.57      2.37
tt          3       2.795 ps     49.430 %    49.922 %    802.71      33, F 108    800.05      2.37
tt          4       3.078 ps     49.359 %    49.844 %    800.60      35, F 124    799.42      2.11
tt          5       2.973 ps     49.409 %    49.959 %    800.83      48, F 116    799.72      3.04
ss          1       3.481 ps     50.069 %    50.556 %    800.10      49, F 108    799.79      2.32
ss          2       4.212 ps     49.914 %    50.652 %    800.31      47, F 108    799.69      1.99
ff          1       1.867 ps     49.621 %    50.110 %    800.33      25, F 124    799.63      2.55
ff          2       3.212 ps     49.615 %    50.195 %    800.64      23, F 124    799.85      2.74
ss -40 C    1       3.614 ps     48.313 %    48.796 %    801.63      53, F 116    799.90      3.40
ss -40 C    2       3.657 ps     48.203 %    48.866 %    801.63      49, F 140    799.64      3.19
ss -40 C    3       2.837 ps     48.366 %    48.748 %    800.82      43, F 124    799.67      2.40
ss -40 C    4       3.229 ps     48.199 %    48.793 %    801.82      47, F 140    800.04      2.63
ss -40 C    5       3.175 ps     48.271 %    48.847 %    802.11      69, F 140    799.52      3.20
==========  ======  ===========  ==========  ==========  ==========  ===========  ==========  =====

signoff met every row in every run: phase_spacing at 3.58 ps (tt, five samples), 4.21 ps (ss) and
3.21 ps (ff), duty_low at 49.35, 49.91 and 49.62 %, duty_high at 49.98, 50.65 and 50.20 %. At ss and
-40 C the same rows read 3.66 ps, 48.20 % and 48.87 %. The own row duty_low_cold, added after these
runs, judges the second of these, 0.2 points from its limit. The tt run of five samples repeated the
first two samples' figures exactly. It took 12.4 minutes of user CPU (signoff and Python with ngspice)
and 7.7 minutes of wall time, and the five samples at ss and -40 C 14.8 and 8.9.

A run costs 2.0 to 2.7 CPU-minutes with one anchor at tt, ss and ff, 2.4 to 3.2 at ss and -40 C, and
3.0 to 3.4 with two. The second anchor ran in tt sample 5 and ss -40 C samples 1 and 5, whose first
anchor lay 5 to 15 % slow. Of each run, reading the netlist took 0.27 to 0.68 CPU-minutes, an anchor
0.34 to 0.90 and the divider cycle 1.21 to 1.74.
The measured frequency lay 0.04 to 0.33 % above the law's, 0.16 % on the average. The anchor runs at
about 57 steps a DCO cycle, where the ring runs a little slower than at 100, and from its third cycle,
before the supplies have quite settled. A step of t moves the frequency by 0.12 to 0.17 %, so the chosen
F = 8t + 4 lies up to two steps of t from the one nearest 800 MHz.

A/B runs of the step and the PHY load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make phases-ab`` (``signoff sim -j 1 benches/long.toml phases_ab --corner C --samples 2``) runs the
bench with ``--compare``: after the bench's own run, the chosen code runs again in the same session at
200 steps a DCO cycle, and at 100 steps in a second session whose deck holds the real
``sky130_fd_sc_hd__clkbuf_16`` in place of each gate equivalent. The PHY loads and the code drivers come
last in both decks, so every other device draws the same mismatch sample. The step's gap is
``|spacing_err(100) - spacing_err(200)|`` and the largest gap of one phase's duty cycle, and the PHY load's
gap the same against the real drivers. Spacing and duty_min are given as 100 steps / 200 steps / real
drivers.

======  ======  ===========  =======================  ==========================  ================  ================
corner  sample  code         spacing_err (ps)         duty_min (%)                step gap          PHY load gap
======  ======  ===========  =======================  ==========================  ================  ================
tt      1       38, F 148    2.792 / 2.832 / 2.796    49.425 / 49.435 / 49.431    0.039 ps, 0.011   0.004 ps, 0.007
tt      2       36, F 140    3.576 / 3.621 / 3.615    49.353 / 49.360 / 49.358    0.044 ps, 0.013   0.038 ps, 0.008
ss      1       49, F 108    3.481 / 3.498 / 3.473    50.069 / 50.076 / 50.068    0.017 ps, 0.012   0.009 ps, 0.004
ss      2       47, F 108    4.212 / 4.214 / 4.209    49.914 / 49.923 / 49.913    0.002 ps, 0.011   0.003 ps, 0.003
ff      1       25, F 124    1.867 / 1.822 / 1.886    49.621 / 49.644 / 49.633    0.045 ps, 0.022   0.019 ps, 0.011
ff      2       23, F 124    3.212 / 3.245 / 3.214    49.615 / 49.630 / 49.623    0.033 ps, 0.020   0.002 ps, 0.012
======  ======  ===========  =======================  ==========================  ================  ================

The duty gaps are in points. The 100-step runs are the CI runs' samples 1 and 2, figure for figure.

- The step moves spacing_err by at most 0.045 ps and a duty cycle by at most 0.022 points, against a
  limit of 10 ps and a margin of 1.3 points or more on either duty row at these corners (0.2 at ss and
  -40 C, where no A/B run was made). 200 steps read the ring 0.04 to 0.07 % faster, as the anchors'
  coarser steps read it slower.
- The gate equivalents move spacing_err by at most 0.038 ps and a duty cycle by at most 0.012 points
  against the real drivers, and the frequency by 0.006 to 0.014 %. Without mismatch at tt the PHY
  load's gap was 0.040 ps and 0.010 points and the step's 0.044 ps and 0.013 points (``signoff sim -j 1
  benches/long.toml phases_ab --corner tt --samples 0``, 7.4 CPU-minutes), so the gap is not the real
  drivers' own mismatch. The real pin takes more of its charge where its first inverter switches.
- The divider cycle with the real drivers took 1.72 to 2.54 CPU-minutes against 1.32 to 2.00 with the
  gate equivalents, and reading the deck 0.45 to 0.56 against 0.35 to 0.43. At 200 steps it took 2.54
  to 3.04. A run of ``phases_ab`` took 7.0 to 8.9 CPU-minutes a sample, two ngspice runs at a time at
  its end, and 10.4 to 11.6 minutes of wall time a corner.

Runs of this revision
---------------------

The TDC's dummy inputs became gate capacitors in this revision (``doc/notes/tdc_dummy_outputs.rst``), which
changes the load on every phase by under 0.5 % of a flop's charge. These runs are on this revision's cells,
with ``signoff sim -j 1 benches/long.toml BENCH --corner C`` (``--samples 2 -j 2`` for the phases at ss),
beside three to seven other simulations. The tables further below hold the runs of earlier revisions.

======  ===========  ===========  ===========  ============  ===========  =======
corner  f_bottom     f_top        overlap_min  table_err     runs         CPU
======  ===========  ===========  ===========  ============  ===========  =======
tt      453.06 MHz   1268.09 MHz  4.292 %      0.144 %       8 in 6       17.8
ss      437.61 MHz   1037.52 MHz  3.197 %      0.271 %       9 in 6       18.0
ff      526.10 MHz   1626.31 MHz  3.629 %      0.386 %       8 in 6       24.2
======  ===========  ===========  ===========  ============  ===========  =======

Every dco row is met at every corner. The least overlap lies between bands 13 and 14 at tt, 48 and 49 at
ss and 4 and 5 at ff. At tt the code (13, 255) and at ff both codes of the pair (4, 255) and (5, 0) were
not run directly: the pair moved after the bench's last round, and the figure rests on the table, which
the deciding runs matched within 0.144 and 0.386 %. At ss 3.197 % meets the row by 0.20 points.

======  ======  ==============  ==============  ==============  ==========  ============  =======
corner  sample  spacing_err     duty_min        duty_max        f_mhz       code          CPU
======  ======  ==============  ==============  ==============  ==========  ============  =======
tt      none    0.050 ps        49.685 %        49.701 %        801.67      36, F 116     7.4
ss      1       3.409 ps        50.211 %        50.559 %        796.77      48, F 116     8.2
ss      2       2.672 ps        50.075 %        50.691 %        801.29      47, F 108     7.4
======  ======  ==============  ==============  ==============  ==========  ============  =======

The phases rows are met in every run. The fine bench was not run on this revision.

dco
---

Rows: ``dco_bottom`` (f_bottom_mhz at most 600), ``dco_top`` (f_top_mhz at least 800) and
``band_overlap`` (overlap_min_pct at least 3), at every corner without mismatch.

======  ===========  ===========  ===========  ============  ===========  =======  =========
corner  f_bottom     f_top        overlap_min  table_err     runs         CPU      rows
======  ===========  ===========  ===========  ============  ===========  =======  =========
tt      452.98 MHz   1268.24 MHz  4.218 %      0.233 %       7 in 6       14.6     all met
ss      437.93 MHz   1038.09 MHz  3.189 %      0.119 %       9 in 6       18.1     all met
ff      526.97 MHz   1626.26 MHz  3.285 %      0.382 %       8             46.4     all met
======  ===========  ===========  ===========  ============  ===========  =======  =========

The ff run was made later, beside seven other simulations (``signoff sim benches/long.toml dco --corner
ff``). Its least overlap lies between bands 4 and 5, and that pair's deciding codes (band 4 at F = 255 and
band 5 at F = 0) were not run directly: the bench judged them from its table, which the direct runs of
bands 3 and 20 matched within 0.19 and 0.38 %. The plan asks for direct runs of the pair with the least
overlap, so the ff overlap figure rests on the table alone.


Runs are ring runs in ngspice sessions, CPU is in minutes. The least overlap lies between bands 37 and
38 at tt and 48 and 49 at ss, where 3.19 % meets the row by 0.19 points and falls short of the 3.6 % that
the frequency plan's 20 % margin asks for. ``f_max_mhz`` equals f_top_mhz at both corners. The deciding runs agreed with the
law through all other runs within 0.23 % (tt) and 0.12 % (ss), against the bench's limit of 0.5 %.

Commands: ``signoff sim signoff/plevane.toml dco --corner tt`` and
``signoff sim -j 1 signoff/plevane.toml dco --corner ss`` (likewise ff). The tt
run used the present ring deck with the code buffers in front of the circuit, which matters only under
mismatch (``doc/notes/bench_mismatch_order.rst``), and an earlier choice of rounds: it ran its sessions two at
a time, took its first middle code from a prior law of 809 MHz at 0.5 mA, and took a run of the band around
600 MHz only within 1.5 % of it, so band 14 at 589.9 MHz did not stand and band 15 was run in a third
round.

fine
----

Rows: ``fine_step`` (step_khz at most 250), ``fine_monotonic`` (min_step_lsb at least 0) and ``fine_dnl``
(dnl_abs_lsb at most 1), at every corner with three mismatch samples. ``window_err_ps`` is printed and
judged by no row. These runs are of the bench's earlier form (anchors, ends over four divider cycles from
the third DCO cycle, a PULSE clock in the charge deck).

======  ======  ========  ==========  ============  ===========  =============  =======  ========
corner  sample  band      step_khz    min_step      dnl_abs      window_err     CPU      rows
======  ======  ========  ==========  ============  ===========  =============  =======  ========
tt      2       36        170.749     0.926 LSB     0.101 LSB    67.1 ps        16.9     all met
ss      none    46        121.912     0.973 LSB     0.030 LSB    71.5 ps        22.8     all met
ff      1       25        187.669     0.911 LSB     0.119 LSB    67.5 ps        55.1     all met
ff      2       23        188.936     0.877 LSB     0.123 LSB    62.2 ps        49.9     all met
ff      3       19        182.704     0.898 LSB     0.137 LSB    78.4 ps        52.6     all met
======  ======  ========  ==========  ============  ===========  =============  =======  ========

The ff samples ran later, three at a time beside other simulations (``signoff sim -j 3 benches/long.toml
fine --corner ff --samples 3``), and signoff gave fine_step met at 188.9 kHz, fine_monotonic met at
0.877 LSB and fine_dnl met at 0.137 LSB. Each sample took 50 to 55 CPU-minutes.


CPU is in minutes. In sample 2 at tt the band ran from 774.510 MHz at F = 0 to 818.051 MHz at F = 255,
the unit took 20.473 fC a divider cycle with a spread of 0.56 % over the 31 units, and the largest
absolute DNL lay at the thermometer step from F = 239 to 240. The PWM windows of N = 16 delivered 0.957 to 6.985 LSB
for m = 2 to 14. At ss without mismatch band 46 ran from 782.909 to 813.996 MHz, and the counts that only
N = 12 and 14 use gave a largest absolute DNL of 0.044 LSB at N = 12 and 0.055 LSB at N = 14.

Commands: ``signoff sim -j 1 signoff/plevane.toml fine --corner tt``, stopped
after its second sample, and ``signoff sim -j 1 signoff/plevane.toml fine --corner ss --samples 0`` (likewise ff).

phases
------

Rows: ``phase_spacing`` (spacing_err_ps at most 10), ``duty_low`` (duty_min_pct at least 48) and
``duty_high`` (duty_max_pct at most 52), at every corner with five mismatch samples.

======  ======  ==============  ==============  ==============  ==========  ============  =======
corner  sample  spacing_err     duty_min        duty_max        f_mhz       code          CPU
======  ======  ==============  ==============  ==============  ==========  ============  =======
tt      none    0.040 ps        49.685 %        49.696 %        801.43      36, F 108     6.5
tt      1       2.508 ps        49.619 %        49.896 %        802.38      39, F 108     6.2
tt      2       2.383 ps        49.518 %        50.034 %        800.34      36, F 140     6.6
tt      3       2.133 ps        49.483 %        49.910 %        801.00      32, F 140     6.4
tt      4       2.559 ps        49.350 %        49.901 %        801.67      35, F 116     7.0
tt      5       3.484 ps        49.420 %        50.079 %        800.98      48, F 116     7.6
ss      1       3.163 ps        50.216 %        50.557 %        796.48      48, F 116     7.7
ss      2       2.469 ps        50.077 %        50.691 %        801.22      47, F 108     6.5
ff      1       1.567 ps        49.859 %        50.135 %        799.73      25, F 132     11.8
ff      2       2.238 ps        49.781 %        50.269 %        798.42      23, F 116     11.9
ff      3       2.995 ps        49.619 %        50.277 %        797.18      19, F 100     13.2
ff      4       2.751 ps        49.566 %        50.161 %        799.00      21, F 148     11.6
ff      5       4.275 ps        49.601 %        50.446 %        800.78      35, F 132     11.4
======  ======  ==============  ==============  ==============  ==========  ============  =======

The ff samples ran later, three at a time beside other simulations (``signoff sim -j 3 benches/long.toml
phases --corner ff --samples 5``), and signoff gave phase_spacing met at 4.27 ps, duty_low met at 49.57 %
and duty_high met at 50.45 %. Each took 11 to 13 CPU-minutes, against 6 to 8 at tt and ss.

Code is band and fine word, CPU is in minutes. The run without mismatch had the code buffers in front
of the circuit, as in the dco run at tt. Every row is met in every sample run. signoff's verdict for
the five samples at tt: phase_spacing met at 3.48 ps, duty_low met at 49.35 %, duty_high met at 50.08 %.
At ss with two samples signoff gave phase_spacing met at 3.16 ps, duty_low met at 50.08 % and
duty_high met at 50.69 %. The band differs from sample to sample because the DC deck, which maps bands
to currents, draws another mismatch sample than the ring (``doc/notes/bench_mismatch_order.rst``).

Commands: ``signoff sim signoff/plevane.toml phases --corner tt --samples 0``, ``signoff sim -j 1 signoff/plevane.toml phases --corner tt`` (five samples), and ``signoff sim -j 1 signoff/plevane.toml phases --corner ss
--samples 2`` (likewise ff).

Planted fault: PWM comparison inverted
--------------------------------------

``tests/faults/pwm_compare_inverted.patch`` swaps the PWM unit's on and off gates, so the unit is on for
N - m DCO cycles of each divider cycle instead of m. Its fault entry is now aimed at the own row
``pwm_window_charge`` of the short pwm_window bench, which it misses by 5.87 to 5.92 states at tt, ss and
ff ("Runs in CI form" above, ``doc/notes/dco_fine_dac_pwm_fault.rst``). Earlier we applied it with ``patch -p1`` to a copy of the
project and ran the fine bench of its earlier form there, with the code buffers of the ring sessions still
in front of the circuit, which matters only under mismatch.

======  ==========  ==========  ============  ===========  =============  =======
corner  sample      step_khz    min_step      dnl_abs      window_err     CPU
======  ==========  ==========  ============  ===========  =============  =======
tt      none        161.740     -1.110 LSB    14.930 LSB   20000 ps       20.3
======  ==========  ==========  ============  ===========  =============  =======

The fault fails ``fine_dnl`` at tt by a factor of 15 (14.93 LSB against 1) and ``fine_monotonic`` as well
(-1.11 LSB). The PWM window's charge fell from 8.471 LSB at m = 0 to 1.008 LSB at m = 14, so every step
from k = 7 to the next unit (F = 151 to 152 the largest) jumps by some 8 LSB. At N = 12 and 14 the DNL read
15.67 and 14.64 LSB. The window of m = 14 lasted 2.44 ns instead of 17.5, which ``window_err_ps`` shows as
20 ns at m = 0.

Command, in the patched copy: ``signoff sim -j 1 signoff/plevane.toml fine --corner tt --samples 0``.

Sweep of all 256 codes
----------------------

``make fine-sweep`` runs the fine bench at tt without mismatch and then ``benches/fine_sweep.py``, which
steps the fine word through all 256 codes on the whole ring deck in eight runs of 32 codes. Each code is
held for two divider cycles and measured over the second, so a run covers about 68 divider cycles, some
1,090 DCO cycles or 54,000 time points at 50 steps a DCO cycle. At 69 to 97 ms a point at tt under load it
costs 62 to 88 CPU-minutes a run, 8 to 12 CPU-hours for the eight runs, or 2.5 to 3.2 hours of wall time
with ``--parallel 4``. We did not run it whole.

We tried the bench's one-divider-cycle form on it: every code from its own operating point, measured over
one divider cycle. Its first three codes (tt, seed 2, band 36) took 4.0 CPU-minutes, some 1,030 points a
code, but read F = 0 to 2 at 775.242, 775.387 and 776.453 MHz, steps of 0.9 and 6.4 LSB where the
charges give 1. Runs of F = 0 to 4 in band 36 without mismatch that saved the window gates showed why: the measured cycle began at the
third DCO cycle, before the divider's first load, while the window flops still held what the operating
point left them (the PWM window on for 8.8 of 16 DCO cycles at F = 0, every window off until 19 ns at
F = 2). Measured from the first load on, a code needs up to 36 DCO cycles after its operating point,
about as many points as the two divider cycles it is held for now, so the sweep keeps its form.

Runs in CI form
---------------

fine
~~~~

The fine bench as CI runs it, on this revision's cells (schematic, with estimated wire loads), with
``signoff sim -j 3 signoff/plevane.toml fine --corner C --samples 3``. The ring runs share one ngspice
session in pipe mode and start as a load leaves the DCO, with the ring nodes and div_tspc2's output held
through the operating point, and the PHY's strobe drivers are gate equivalents. The charge deck starts in
a load state, so its first divider cycle is measured (``doc/notes/bench_run_time.rst``). Two or three
other helpers' simulations shared the 8-core machine with ours (load average 4.5 to 9). Sample 1 of each
corner also runs the counts that only N = 12 and 14 use. Probes are counted with the ends they ran on as
(probes + ends). CPU is the bench's own line, in minutes, with the ring session and the charge deck
beside it.

======  ======  ====  =========  ==========  ==========  ==========  ======  =====  ======
corner  sample  band  probes     step_khz    min_step    dnl_abs     CPU     ring   charge
======  ======  ====  =========  ==========  ==========  ==========  ======  =====  ======
tt      1       38    3 + 2      172.452     0.947 LSB   0.118 LSB   8.07    3.42   4.65
tt      2       36    1 + 2      172.672     0.943 LSB   0.138 LSB   6.36    2.72   3.63
tt      3       32    2 + 2      168.354     0.937 LSB   0.117 LSB   6.71    3.05   3.67
ss      1       48    2 + 2      125.147     0.886 LSB   0.216 LSB   6.11    2.04   4.07
ss      2       46    2 + 2      124.845     0.883 LSB   0.163 LSB   4.85    2.16   2.69
ss      3       43    2 + 2      121.435     0.900 LSB   0.100 LSB   4.60    1.91   2.70
ff      1       25    1 + 2      191.159     0.922 LSB   0.159 LSB   12.59   2.44   10.15
ff      2       23    2 + 2      191.912     0.918 LSB   0.164 LSB   9.91    2.95   6.96
ff      3       19    2 + 2      184.295     0.947 LSB   0.186 LSB   9.33    2.62   6.71
======  ======  ====  =========  ==========  ==========  ==========  ======  =====  ======

At tt signoff gave every row met: fine_step 172.67 kHz, fine_monotonic 0.937 LSB and fine_dnl 0.138 LSB.
Sample 1 gave a largest absolute DNL of 0.151 LSB at N = 12 and 0.175 LSB at N = 14. The step lies 2 to
4 kHz above the first round's runs (168.7 to 169.4 kHz), which were on the cells before their wire
estimates. The windows' gates stayed on 105 to 127 ps longer than their counts (``window_err_ps``), as
they did in the first round.

At ss signoff gave every row met: fine_step 125.15 kHz, fine_monotonic 0.883 LSB and fine_dnl 0.216 LSB.
Sample 1 gave a largest absolute DNL of 0.236 LSB at N = 12 and 0.250 LSB at N = 14. Samples 2 and 3 at
ss met the budget of 5 CPU-minutes.

At ff signoff gave every row met: fine_step 191.91 kHz, fine_monotonic 0.918 LSB and fine_dnl 0.186 LSB.
Sample 1 gave a largest absolute DNL of 0.244 LSB at N = 12 and 0.187 LSB at N = 14. No sample at ff met
the budget of 5 CPU-minutes, because the charge deck alone took 6.7 to 10.2.

pwm_window
~~~~~~~~~~

The short deck ``benches/pwm_window.sp`` carries the row ``pwm_window_charge`` and the planted fault's
entry. It shares the bias, starve node, clock, buffers, loads, divider and DAC instances of fine_dac
(``benches/fine_dac_setup.sp``), starts in a load state and runs two divider cycles at N = 16, 42.6 ns in
all: cycle 0 holds the PWM unit alone at m = 4 and cycle 1 holds th0 alone. Commands:
``signoff sim -j 1 signoff/plevane.toml pwm_window --corner C``, and the same in a copy of the worktree
outside it with ``tests/faults/pwm_compare_inverted.patch`` applied. CPU is the user time of signoff and
ngspice together (``/usr/bin/time``), in minutes, with three of our runs and other helpers' simulations
on the machine.

======  =================  ======  ==============  ======
corner  pwm_window_states  CPU     with the fault  CPU
======  =================  ======  ==============  ======
tt      3.974              1.35    10.922          1.31
ss      3.942              1.47    10.878          1.39
ff      4.003              1.66    10.869          2.01
======  =================  ======  ==============  ======

The row (3 to 5 states) is met at every corner and missed with the fault by 5.87 to 5.92 states above
its upper limit. A first form that kept fine_dac's start and waited some 19 ns for the first load
(61.2 ns in all) read 3.964 at tt and 3.948 at ss in 2.31 and 1.75 minutes, and 10.927 at tt with the
fault in 2.53.

Not run
-------

None of the three benches finished at ff. At ff and -40 C a ring step takes 14 to 16 Newton iterations
instead of 5, with a step in ten rejected (``doc/notes/bench_run_time.rst``), and we stopped the runs
when the time for this record ran out:

- dco at ff: the DC deck took 184 s of analysis (18 to 32 s at tt and ss), band 0 at F = 0 took 2,084
  steps at 16.0 iterations a step with 210 rejected (443 s), and band 29 at F = 255 1,849 steps at 13.7
  iterations with 156 rejected (357 s). The run stopped in its session of band 127.
- fine at ff without mismatch, in its earlier form: the anchors read band 29 at 870.50 MHz and band 35
  at 931.50 MHz at F = 128, an exponent of 0.761, and chose band 22. Their session took 1,518 steps at
  14.4 iterations with 140 rejected (337 s). The run stopped in its session of both ends.
- phases at ff: the run stopped in its anchors' session.

Also not run:

- phases at ss, samples 3 to 5.
- dco at tt with the present choice of rounds (the tt run above used the earlier one).
- ``make fine-sweep``.
