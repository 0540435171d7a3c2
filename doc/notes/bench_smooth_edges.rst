Smooth edges in the bench stimuli
=================================

ngspice makes every corner of a PULSE or PWL source a breakpoint. At each one it restarts at first order
with a step of a tenth of the gap to the next corner. The ``tdc_sweep`` deck had eight phase sources with
32 corners in every 1.25 ns and a reference with 4 more in each of its cycles, so the sources and not the
step limit set its time step. The ``fine_carry`` and ``divider`` decks had one clock each, and
``fine_carry`` four code steps.

The clocks in these three benches are now B-sources of the form

    v = vdd/2 * (1 + tanh(k sin(2 pi f (t - t0) - pi/2)) / tanh(k))

which hold low until t0, a quarter period before the first rising edge, and set no breakpoints. k is chosen
so that the 10-90 % edge equals that of the PULSE it replaces, 80 ps for the 100 ps ramps of
``tdc_sweep`` and 48 ps for the 60 ps ramps of ``fine_carry`` and ``divider``. The 50 % crossings, period
and duty are those of the PULSE. Note that a tanh edge is about 37 % steeper at its midpoint than a linear
ramp with the same 10-90 % time. The code steps of ``fine_carry`` are tanh steps with the same 48 ps edge
at the same midpoints (50.79 and 90.79 ns). Each bench keeps its own path from the source: the 50 Ω and
kit buffers of ``fine_carry``, ``divider`` and the sweep's reference, and the direct drive into
``phase_buf`` of the sweep's phases. ``benches/stimulus.py`` writes the clock lines of the sweep, and
``tests/test_stimulus.py`` runs them in ngspice and checks the edge, period, duty and first edge.

The decks compute k as atanh(0.8)/sin(pi f t_edge), which is within 0.05 % of the exact value for these
edges. In a B-source line ngspice pastes a braced expression in without brackets, so ``time-{a-b}`` reads
as ``time-a-b``. Every value there is a ``.param`` of its own, which ngspice does bracket.

Results
-------

Every run below is ``signoff sim signoff/plevane.toml BENCH --corner C`` on the schematic, one ngspice
thread, with the same cells. The PULSE runs come from an export of the branch's starting commit. CPU is
the user and system time of the whole ``signoff sim`` process tree (``/usr/bin/time``), which includes a
few seconds of signoff's own netlisting. The machine has 8 cores and was shared with other simulations, so
the one-minute load average during each run is given. The fine_carry pairs marked side by side ran at the
same time and are the fairer comparison.

==========  ======  ========  ==========  ========  =====  ======  ============
bench       corner  stimulus  step limit  points    CPU    load    run
                                                    (min)
==========  ======  ========  ==========  ========  =====  ======  ============
tdc_sweep   tt      PULSE     25 ps       36,303    14.6   1-4
tdc_sweep   tt      smooth    25 ps       13,997    7.6    4-9
fine_carry  tt      PULSE     50 ps       5,229     6.1    7-8     side by side
fine_carry  tt      smooth    25 ps       5,810     6.0    7-8     side by side
fine_carry  ff      PULSE     50 ps       5,817     7.5    6-10    side by side
fine_carry  ff      smooth    25 ps       5,977     6.7    6-10    side by side
divider     tt      PULSE     T/100       35,815    4.8    4
divider     tt      smooth    T/100       30,411    4.4    4-9
divider     ff      PULSE     T/100       26,970    4.3    10
divider     ff      smooth    T/100       22,931    3.5    6-10
==========  ======  ========  ==========  ========  =====  ======  ============

The figures agree within their resolution:

==========  ======  ========================  ========  ========
bench       corner  figure                    PULSE     smooth
==========  ======  ========================  ========  ========
tdc_sweep   tt      tdc_bad_steps             0         0
tdc_sweep   tt      tdc_whole_cycle_errors    0         0
tdc_sweep   tt      tau_s_over_t              0.0629    0.0639
fine_carry  tt      carry_overshoot_lsb       0         0
fine_carry  tt      carry_step_lsb            1.0152    1.0193
fine_carry  ff      carry_overshoot_lsb       0         0
fine_carry  ff      carry_step_lsb            1.0177    1.0230
divider     tt      seq_errors                0         0
divider     tt      s_settle_ps               332.47    332.47
divider     tt      s4_settle_ps              319.53    319.54
divider     tt      div_power_mw              0.56166   0.56162
divider     tt      f_max_ghz                 1.3       1.3
divider     ff      seq_errors                0         0
divider     ff      s_settle_ps               263.43    263.43
divider     ff      s4_settle_ps              247.18    247.16
divider     ff      div_power_mw              0.61144   0.61134
divider     ff      f_max_ghz                 1.6       1.6
==========  ======  ========================  ========  ========

Points are the time points ngspice kept, summed over a bench's transient runs. The divider takes T/100 at
800 MHz and T/50 in its runs above 800 MHz.

The sweep decoded the same bin at all 512 edges both ways, and 447 of the 512 words were equal bit for
bit. Its true positions moved by 2.5 ps on average (from -1.2 to 7.4 ps). The sweep's cost halved, and it
now runs at its step limit throughout, so the limit sets its cost. The divider runs at its step limit too,
which leaves little to save at 100 steps a cycle. fine_carry saves little because its one clock had few
corners, and it needs the finer step below.

fine_carry at 50 ps
-------------------

With smooth edges and the deck's former 50 ps step limit, ``fine_carry`` read a carry step of 1.0286 LSB
at tt and 1.1434 LSB at ff, against 1.0152 and 1.0177 with PULSE. The two cycles that hold F = 103 differed
by 0.3 fC at ff (0.095 LSB), where with PULSE they agreed within 3 aC at both corners. At each PULSE
corner the time points restart at the same place in every cycle, so the error of integrating the switching
currents is the same in every cycle and cancels between the charges that the figures compare. Without
breakpoints the points fall at a different place in each cycle, and at 50 ps that error no longer cancels.

The deck now limits the step to 25 ps. We ran signoff's ff deck of the bench directly in ngspice with other
step settings, one run each. The two rows marked signoff are the runs through ``signoff sim`` above, not
side by side.

============================  =======  =====  ==========================================
ff deck                       points   CPU    charges of the five cycles (fC)
                                       (min)
============================  =======  =====  ==========================================
PULSE, 12.5 ps (reference)    12,737   10.3   326.81, 329.43, 330.03, 327.25, 326.81
PULSE, 50 ps (signoff)        5,817    8.0    326.80, 329.41, 330.02, 327.23, 326.80
smooth, 50 ps (signoff)       4,109    5.9    326.64, 329.46, 330.26, 327.47, 326.94
smooth, 50 ps, trtol=1        11,503   13.2   326.84, 329.45, 330.05, 327.27, 326.84
smooth, 31.25 ps              5,037    6.6    326.79, 329.45, 330.10, 327.32, 326.76
smooth, 25 ps (now)           5,977    5.9    326.79, 329.46, 330.03, 327.25, 326.82
============================  =======  =====  ==========================================

One LSB is 3.17 fC at ff. At 25 ps every charge lies within 25 aC (0.008 LSB) of the 12.5 ps reference,
as the former deck's do. The 50 ps and 31.25 ps smooth runs stood up to 230 aC and 70 aC off. The CPU of
these runs was taken at different loads (6 to 10), so only the side-by-side pairs above compare cost.
