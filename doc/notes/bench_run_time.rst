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
