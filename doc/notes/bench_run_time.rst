Run time of the dco, fine and phases benches
============================================

The plan gives the dco bench 6 CPU-minutes a run, the fine bench 3 and the phases bench 2. The first
versions took four to fourteen times that, and the present ones still miss every budget. We state here
what each run costs, where the time goes and what the measurement itself needs. The figures are the
benches' own totals of ngspice's CPU time (``CPU of the simulations`` in each run's log), taken on the
8-core machine while other simulations kept it fully loaded (load average 10 to 12), which inflates them.

Where the time goes
-------------------

The ring deck holds about 1,700 transistors and 10,350 equations, as many as the whole loop deck, because
the fine DAC alone has 760 transistors, the eight PHY clock buffers 320 and the divider 233. Device
evaluation takes three quarters of the CPU time, and KLU's factor and solve most of the rest.

- At 50 steps a DCO cycle a time point takes 5.1 to 5.3 Newton iterations and 69 to 97 ms at tt, so
  one divider cycle of 16 DCO cycles costs 55 to 80 s. At 200 steps it takes 3.6 iterations and 58 ms.
- Every ngspice session spends 13 to 20 s expanding the kit's device subcircuits and 6 to 8 s parsing,
  and every run 6 s on its operating point, which needs gmin stepping because the ring stands at its
  metastable point.
- The first benches waited 12 to 30 ns after the operating point before each window, as long as the
  window itself (``bench_starve_settling.rst``), and started every run in a session of its own.
- The first charge deck took 18,792 steps of 25 ps with 1,360 rejected, at default tolerances: 20 minutes.
- At ff and -40 C the runs took 14 to 25 iterations a point and rejected a tenth of their steps. The
  TDC's dummy inputs cost most of that: they were inverters whose outputs carried no capacitance but
  their own junctions. They are now gate capacitors of the same charge, and the ff decks of the dco
  bench and the loop bench's presets run at 4.7 to 6.7 iterations a point (``tdc_dummy_outputs.rst``).

What was changed
----------------

- The stage supplies start near their running state, so runs wait 3 DCO cycles instead of 12 to 30 ns.
- The runs of a round share ngspice sessions where their currents allow, and the fine and phases
  benches run both anchors in one session.
- The charge deck steps at 50 ps with the ring decks' tolerances. Over the eight PWM counts of N = 16 at
  tt it read the DNL 0.0139 LSB and the PWM windows 0.005 LSB higher than at 25 ps with default
  tolerances (0.0183 LSB), in 6.8 CPU-minutes against 11.2.
- The dco bench takes the band around 600 or 800 MHz as run when either end of a band whose range holds
  the target has been run. In the tt run this would have let band 14 at 589.9 MHz stand and saved its
  third round. That rule has not been run at tt yet.

We also tried ngspice's device bypass. It cut the time by a fifth and ran the ring 7 % fast (877 against
818 MHz), so it is not used.

Measured
--------

The figures of each run are in ``doc/dco_benches.rst``.

======  ==============================  ==========================  ==========  ======
bench   run                             before                      now         budget
======  ==============================  ==========================  ==========  ======
dco     tt                              24.4                        14.6        6
dco     ss                              26.3                        18.1        6
dco     ff                              not finished in 30 minutes  stopped     6
phases  tt, a sample                    8.8 to 9.9                  6.2 to 7.6  2
phases  ss, a sample                    8.0 to 8.1                  6.5 to 7.7  2
fine    tt, a sample                                                16.9        3
fine    no mismatch, N = 12, 14 counts  42.1 (tt, band run twice)   22.8 (ss)   3
======  ==============================  ==========================  ==========  ======

At these rates the configuration's own runs of the three benches (three corners of dco, nine samples of
fine and fifteen of phases) take some 330 CPU-minutes, more than the 300 that CI has for everything.

What the measurement needs
--------------------------

The rows define the windows, so a run cannot be shorter than its window at the measured rates.

- dco: the figures need direct runs of both ends of the range, the code nearest 600 MHz, the code nearest
  800 MHz and the pair with the least overlap, five or six runs of one divider cycle each (800 points
  and about 60 s), in four or five sessions, and a DC deck of 36 s. We estimate 8 to 10 CPU-minutes at
  the rates of an idle machine, which we did not measure.
- fine: the two ends take four divider cycles each at 50 steps a DCO cycle, 6,600 points and 8 to 10
  CPU-minutes, and the charge deck 4 to 7 more.
- phases: one divider cycle at 200 steps a DCO cycle is 3,200 points, about 3 CPU-minutes, before the
  anchors and the DC deck.

Runs on the gate-capacitor dummies
----------------------------------

Measured with ``signoff sim`` on the schematic, with four to eight of our simulations on the 8-core
machine (CPU-minutes):

======  ================  ======  ==========================================================
bench   run               CPU     note
======  ================  ======  ==========================================================
dco     tt                17.8    8 runs in 6 sessions, DC deck 43 s
dco     ff                24.2    8 runs in 6 sessions, DC deck 125 s, against 46.4 before
phases  tt, no mismatch   7.4     DC deck 0.6, anchors 1.8, the run of 4,501 points 5.0
model   ff, block runs    8.0     against 19.6 in CI's run of the previous revision
======  ================  ======  ==========================================================

The dco bench now costs three to four times its budget at every corner, some 60 CPU-minutes for three
corners. CI's last run took 224 CPU-minutes, so the CPU would fit, but the wall time would not. signoff
starts the benches in the order of the rows, and the dco rows come first, so the three dco runs would
take three of the eight slots for 18 to 24 minutes from the start. The loop bench at ff and the logic
bench would then start some 15 minutes in, and the loop bench at ff, which still runs into its 30
minutes (``loop_ff_run_time.rst``), would end near minute 45. With the TDC sweep behind it, the fault runs
and the tests, CI would end near its 60 minutes. So the dco bench stays outside CI until the loop bench at
ff ends within its time.


The phases bench in CI form
---------------------------

The plan now gives the phases bench 3.5 CPU-minutes a sample at every corner. On this revision it took
7.4 at tt without mismatch (the DC deck 0.6, the anchors' session 1.8 and a run of 4,501 points 5.0) and,
on the revision before, 11 to 13 a sample at ff. It now takes 2.0 to 2.7 CPU-minutes a sample with one
anchor at tt, ss and ff, 2.4 to 3.2 at ss and -40 C, and 3.0 to 3.4 with two anchors
(``doc/dco_benches.rst``, "Runs in CI form"), on the machine loaded by four to ten other simulations.

Each change and what it saved, as measured:

- One ngspice session in pipe mode for the anchor and the run, which saves the second reading of the
  netlist, 0.3 to 0.7 CPU-minutes.
- Codes by their nominal currents, with no DC points, which saves the DC deck, 0.6 at tt.
- One anchor from the process corner's prior instead of two: 0.34 to 0.90 CPU-minutes against 1.8 for
  the two anchors and their session.
- 100 steps a DCO cycle, the window from the second cycle and a stop at the last edge that the figures
  need: a run of 1,887 to 1,889 points against 4,501.
- The PHY's strobe drivers as gate equivalents, 16 transistors in place of 320: the divider cycle took
  1.32 to 2.00 CPU-minutes against 1.72 to 2.54 with the real drivers, and reading the deck 0.1 less
  (the A/B runs in ``doc/dco_benches.rst``).
- Every ring node and ``div_tspc2``'s output held through the operating point, which starts with gmin
  stepping: at ff 18.6 s of analysis an operating point against 65 (``bench_phases_operating_point.rst``).

The first session took the DAC currents as 24 operating points with the ring disabled. At tt they cost
1.24 to 1.36 CPU-minutes, 3 s a point: an iteration of a transient's operating point took some 50 ms
on this deck, against 11 ms in a plain ``op`` (we did not find why). At ff they went to true gmin
stepping and four points took 6 minutes. The DC deck of the earlier bench draws another mismatch sample
than the ring, so its currents were only ratios anyway. The nominal ratios of the DACs' unit sources
now serve, and mismatch moves them by a small share of a band.

What is left is the divider cycle itself, 1.2 to 1.7 CPU-minutes, and reading the netlist, 0.3 to 0.7.
A second anchor, which a sample whose first anchor lies 5 to 15 % off needs, costs 0.4 to 0.6 more, so
the worst run so far (ss -40 C sample 1, two anchors) took 3.40 of its 3.5.

The dco bench in one session
----------------------------

The dco bench now keeps all its ring runs in one ngspice session in pipe mode (``bench_methods.rst``).
Measured with ``signoff sim benches/long.toml dco`` on the schematic, beside two to six other
simulations on the 8-core machine (load average 4 to 8), from the bench's own lines of CPU (minutes):

=====================================  ============  ============  ============  ======================
step                                   tt            ss            ff            note
=====================================  ============  ============  ============  =============================
DC deck, 24 points                     0.53 to 0.70  0.94 to 1.50  1.93 to 2.69  unchanged
reading and expanding the ring deck    0.35 to 0.43  0.40          0.32 to 0.53  once, where it was read six
                                                                                 times before
one whole-cycle run                    0.85 to 1.47  0.86 to 3.59  2.14 to 4.08  19 to 20 DCO cycles with the
                                                                                 operating point
both anchors of six DCO cycles         0.9 to 1.0    about 1.4     about 4.6     no figure, they place the law
whole bench                            13.60         17.91         25.11         runs and anchors in
                                                                                 ``dco_benches.rst``
=====================================  ============  ============  ============  =============================

What each change did:

- One session reads and expands the deck once instead of six times, which saves some 2 CPU-minutes a
  corner at tt.
- Runs timed from the third rise of p0, after a start as a load leaves the DCO
  (``bench_dco_run_start.rst``), take 19 to 20 DCO cycles, where a run of the previous bench took 22 to
  23 and its first round 26 to 27.
- Taking the DC points in the ring session cost 298 CPU-seconds at tt against 32 to 42 for the DC deck
  and gave two wrong points, so the DC deck stays.
- The rule of the plan adds runs. The overlap at tt changes by only 0.01 to 0.02 points a band (4.50 to
  4.54 % over bands 12 to 39), so pairs near 600 MHz within the table's error of the least run as well,
  and the highest pair that meets 800 MHz runs, because the exponent falls toward it. The tt run took 12
  whole-cycle runs and two anchors, against 8 runs before.
- At ff each operating point went through source stepping after both kinds of gmin stepping failed, and
  a run cost two to four times its cost at tt. At ss the first run of the session took 3.6 CPU-minutes
  and the others about 0.9. The TDC's stiff bare nets (design review, case F21) are in these cells, and their
  estimated wires are not.

So the bench costs 13.6, 17.9 and 25.1 CPU-minutes at tt, ss and ff, two to four times its budget of 7
(the previous bench 17.8, 18.0 and 24.2, at a load of 10 to 14). The PHY loads as gate equivalents
(320 of the deck's 1,700 transistors) and the estimated wires at ff are not in these runs.

The dco bench in CI form
------------------------

The dco bench moved into ``signoff/plevane.toml``. On the cells with estimated wires it now takes 11.00,
12.18 and 8.79 CPU-minutes at tt, ss and ff against 13.6, 17.9 and 25.1 in the section above, still over
its budget of 7 at tt and ss (``doc/dco_benches.rst``, "Runs in CI form"). The machine carried one other
run of ours and one to four of other work. The changes, all in one step, so their shares come from the
bench's own lines of each run:

- The PHY's strobe drivers are gate equivalents, as in the phases bench. A whole-cycle run of some 952
  points at tt took 31 to 38 s of transient, and reading the deck 0.27 to 0.39 CPU-minutes. We made no
  run of this form with the real drivers, so this change's own share was not measured.
- Every ring node and ``div_tspc2``'s output are held through the operating point, which starts with gmin
  stepping (``noopiter``). At ff an operating point took 3.6 to 7.4 s, where before they went to source
  stepping and a run cost 2.1 to 4.1 CPU-minutes. A run at ff now costs 0.74 to 1.24.
- Only the slave of each window flop is held at the start. Held at the master as well, every operating
  point at ff went through source stepping, some 190 s against 11 s.
- Runs 2 % or less apart in current are one point of the law, at their mean in log-log. The table's
  frequency error read 0.039 and 0.037 % at tt and ss. Its effect on the count of runs was not measured
  apart from the other changes.

What stands between the bench and 7 CPU-minutes at tt and ss is the count of runs that the rule of the
deciding codes asks for. Near 600 MHz at tt the ranked overlap changes by only 0.01 to 0.02 points a
band, so four pairs (12-13 to 15-16) lie within the table's overlap error of 0.026 points and each runs,
12 pair runs of 0.55 to 0.65 CPU-minutes each. At ss three pairs ran, with the highest pair near
800 MHz. At ff two pairs sufficed and the bench took 6 runs. Of the rest, the DC deck takes 0.57 to 0.86
CPU-minutes at tt and ss and 2.02 at ff, and the two anchors 0.62 to 0.88. A smaller overlap error would
need run-to-run scatter under 0.01 % of frequency, which means longer settling and longer runs.

The fine bench in CI form
-------------------------

The fine bench moved into ``signoff/plevane.toml``. The changes below, in the order in which they were
made, took one sample from 22 CPU-minutes at tt (the bench before them, this revision, no mismatch) to
6.3 to 10.7 at tt, 6.7 to 9.2 at ss and 13.1 to 17.6 at ff, against a budget of 5
(``doc/dco_benches.rst``, "Runs in CI form"). Before them the run at tt spent 0.7 minutes in
the DC deck, 2.2 in the anchors (1,212 points), 10.1 in the ends over four divider cycles each (7,062
points) and 10.4 in the charge deck (10,355 points over 18 divider cycles).

- The ends run over one whole divider cycle each instead of four, since the windows repeat every cycle
  once the divider has loaded its first codes. A run now waits for that load, which mostly came a
  divider cycle after the operating point, and the ends together took 2,640 to 3,250 points instead of
  7,062.
- The ring runs share one ngspice session in pipe mode (``Session`` in ``benches/fine.py``), so the ring
  deck is read and expanded once (some 40 s) and each run can be chosen from the last. The anchors gave
  way to probes of two DCO cycles at F = 0, and the probe of the band that stands runs on as its end at
  F = 0. A probe that does not stand costs its operating point and some 300 points.
- Runs stop on rises of p0 instead of d2, which stopped each run up to two DCO cycles late.
- The bench takes its currents from the DAC's ratios instead of the DC deck, which saves 41 to 51 s.
- The charge deck's clock is a smooth source, so the steps are no longer set by PULSE corners, and the
  deck steps at up to 100 ps instead of 50. Runs of the deck alone at tt (band 36, no mismatch, the
  eight sets of N = 16) gave, a divider cycle:

  ==================  ==========  ===========  ==================================
  clock, step         points      analysis     largest PWM error against 10 ps
  ==================  ==========  ===========  ==================================
  PULSE, 50 ps        608         35.4 s       (the bench before, 16 sets)
  PULSE, 100 ps       528         30.9 s
  smooth, 50 ps       428         31.8 s       0.003 LSB
  smooth, 100 ps      272         23.6 s       0.021 LSB
  smooth, 200 ps      293         28.0 s       0.031 LSB
  smooth, 10 ps       2,362       117.8 s      reference (reltol 1e-4)
  ==================  ==========  ===========  ==================================

  The smooth clock alone saves little at 50 ps, but it lets the step grow, which the PULSE corners do
  not: with PULSE at 100 ps the deck still took 528 points a cycle. At 200 ps almost a third of the steps
  were rejected. At 100 ps the DNL read 0.007 LSB and the smallest step 0.010 LSB off the 10 ps run.
- The counts that only N = 12 and 14 use take five cycles instead of seven, in the first sample only.

The first cycle of the charge deck is still dropped (``bench_methods.rst``). We also tried to hold every
window flop off under ``.ic`` instead, which read m = 0 at 0.37 LSB at ss.

fine_dac, on which the planted PWM fault is now judged, took 13.9 minutes at tt with its PULSE clock and
9.9 with the smooth one. At 100 ps and the ring decks' tolerances it failed its own check of the load
against the state (``ld does not rise in the state before k4 edge 112``), and at 50 ps with those
tolerances its quarter cell read 0.018 % of the band current against 0.0067 %, so it keeps 50 ps and the
default tolerances. ``doc/notes/dco_fine_dac_pwm_fault.rst`` has its runs.

The fine bench on shared sessions and held starts
-------------------------------------------------

The fine bench now uses ``benches/pipe_session.py`` for its ring runs, the smooth clock of
``benches/stimulus.py``, the PHY's strobe drivers as gate equivalents, and the start of the dco and phases
benches: every ring node with an edge entering stage 3, div_tspc2's output and the divider's counter in its
last state are held under ``.ic``, gmin stepping comes first, and the window flops and stage supplies are
held by B-sources that the session switches off after the first step. A run therefore starts as a load
leaves the DCO and measures one divider cycle from the third rise of p0, instead of waiting up to a
divider cycle for the first load. The charge deck starts in a load state too (the flop that drives ld
held high, every window flop off), so its first divider cycle is measured and no cycle is dropped.

Measured at tt, ss and ff with three samples on the machine loaded by other helpers (load average 4.5 to 9,
``doc/dco_benches.rst``, "Runs in CI form"), CPU-minutes:

==========================  ==============  ==============
part                        first round     now
==========================  ==============  ==============
ring session                3.3 to 7.6      2.72 to 3.42
charge deck, 9 or 8 cycles  3.3             3.63 to 3.67
charge deck, 14 or 13       4.7             4.65
a sample                    6.3 to 10.7     6.36 to 8.07
a sample at ss              6.7 to 9.2      4.60 to 6.11
a sample at ff              13.1 to 17.6    9.33 to 12.59
==========================  ==============  ==============

The ring session of sample 2 (one probe and two ends) took 1,851 points with none rejected, 197 s of
analysis. Each change was not measured on its own. The charge deck took 2,204 points with 376 rejected
for 8 cycles, about 27 s of CPU a cycle, so keeping its first cycle made up for little: it is now the
larger part of a sample and sets the floor, with 13 divider cycles in the first sample of each corner
for the counts of N = 12 and 14. The bench still misses its budget of 5 CPU-minutes a sample by 1.4 to
3.1 minutes at tt and 4.3 to 7.6 at ff, where the charge deck took 6.7 to 10.2; two samples at ss met it. Fewer probes on near ties were not tried.

The PWM window row moved from fine_dac (6 to 13 minutes a run) to the short pwm_window deck, 1.3 to 2.0
CPU-minutes a run with or without the fault (``doc/notes/dco_fine_dac_pwm_fault.rst``). Starting it in a
load state instead of waiting for the first load cut a run at tt from 2.31 to 1.35 CPU-minutes.
