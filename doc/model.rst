Phase-domain model
==================

``model/plevane.py`` is the loop at the reference rate. Each reference cycle the logic's cycle model in
``model/logic.py`` takes the TDC word of the edge before, and the plant turns the codes it registers into
phase. The model bench, ``benches/model.py``, measures the blocks at its corner on the schematic, fits the
plant to them, and runs the model for the specification's rows. Its noise figures are estimates from
simulated sensitivities and device noise, and every figure it prints comes from the model.

Plant
-----

The DCO's frequency in band b with a mean fine value x (in LSB) is

    f = f0(b) (1 + g(b) x)^e

where f0(b) is the band's frequency at F = 0, g(b) puts F = 255 at the band's top, and e is the ring's
exponent of current. The fine value of a divider cycle is the mean of its cells over the N cycles:

    x = 8 t + (q_pwm m + q_trim j + q_quarter u) / N

with t thermometer units of 8 LSB, and q the charge of each windowed cell for one DCO cycle, in LSB. The
codes that the logic registers at an edge reach the DACs at the next load of the divider, at N - 1/2
cycles of its count, and the ring follows the DACs through the starve node's pole tau. The bias raises
ready ``ready_time`` after ``bias_en``, and the ring runs ``ring_start`` after ``dco_en``.

The TDC samples the divider's phase at each reference edge. The eight phases switch at their thresholds,
T/8 apart since every phase has the same buffer and load, p4 is sampled again tau_s later, and the state
and its copy on p4 come from the whole cycles. The word goes to the logic's own decode.

Each noise source is a one-sided PSD of fractional frequency. A white source is drawn a cycle at a time, a
coloured one by spectral shaping in blocks of 131072 cycles, and each cycle's phase moves by
f T y. Reference tones move the sampling instant.

The ring's own devices are taken by their impulse sensitivity. Kicks of 5 fC into r0 at 20 phases of one
transient give the ISF h in s/C. .noise at 32 points of the cycle, with the ring's nodes held at the
transient's voltages, gives each device of r0's stage as a noise current into r0, thermal and flicker
apart. A device reaches r0 and the far output of its stage at once, so its weighted current g is summed
over both before it is squared (white) or averaged over the cycle (flicker):

    h0 = 4 sum mean(g^2),    h-1 = 4 sum mean(g)^2,    S_y = h0 + h-1 / f

The four is for the four stages. The supply side is taken by .noise of every device at istarve and vbn,
with a current probe at istarve for the transfer to both nodes. A device upstream of istarve moves the P
and N starve devices by the same share of their current, a device on vbn moves the N side alone, and each
side is given half of the frequency's sensitivity e/I. The fine DAC's own devices come from a noise run of
its output current. Transistors and the kit's poly resistors are both read, and a resistor's elements are
summed in power.

=================  ===========================================================================================
group              devices
=================  ===========================================================================================
ring               the stage that drives r0, as above
bias               bias_bmult, through nbias to the band DAC
band DAC           dco_band_dac
fine DAC           dco_fine_dac
starve mirror      the ring's starve diode, its decap and the PMOS that feeds vbn
vbn diode          the ring's NMOS bias diode and its decap
=================  ===========================================================================================

The ISF is measured at 800 MHz and scaled by the period at 600 and 700 MHz. Each ratio's supply and ring
noise comes from its own band's run.

Check of the supply sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We checked the supply sources of the tt run (``signoff sim signoff/plevane.toml model
--corner tt``) against numbers that do not pass through the bench's conversion. The check was made on the
cells before the bias filter resistor was made four times longer and the vbn branch four times wider,
and was not repeated on the present cells. The
bias's own bench, ``signoff sim signoff/plevane.toml bias_noise --corner tt``,
gives 3.04 nV/rtHz on nbias at 1 MHz and 45.7 uV rms from 10 kHz to 25 MHz at its 4.5 pF load. Every figure
below is from the schematic through the model bench's noise decks, read back from the run's raw files with
the bench's own ``read_plot``, ``transfers`` and ``supply_sources``, or from the hand formula named.

=======================================  ====================  ============================================
quantity at N = 16, 797 MHz, 479 uA      bench                 independent figure
=======================================  ====================  ============================================
ring exponent e                          0.754 (three runs)    0.753 from 609 MHz at 335 uA and 797 MHz
                                                               at 479 uA alone
bias, S_y at 1 MHz                       8.7e-17 /Hz           (e gm/I v)^2 = 1.06e-16 /Hz with v = 3.04
                                                               nV/rtHz and gm/I = 4.5 /V
gm/I of the band DAC unit                4.07 /V, from the     4.5 /V by EKV (W/L = 1.28/4 at 6.5 uA,
                                         two runs above        u0 Cox = 265 uA/V^2, n = 1.3)
bias, nbias from 10 kHz to 25 MHz        46.3 uV, the bias     45.7 uV
                                         source over
                                         (e gm/I)^2
starve node's pole tau                   8.97 ns               9.6 ns from the decap's 28 pF over the
                                                               diode's 2.9 mS (343 ohm), gates left out
vbn diode, channel thermal at vbn        5.1 nV/rtHz           2.9 to 3.6 nV/rtHz from 4kT gamma / gm,
                                                               gamma of 2/3 to 1, gm = 1.29 mS from the
                                                               387 ohm that a current at istarve sees at
                                                               vbn through the half-size mirror
=======================================  ====================  ============================================

The bias's level, its shape through the filter, the exponent and the pole agree. The band DAC's gm/I that
the bench's bias source implies lies 10 % under the EKV estimate, which ignores mobility reduction. The vbn
diode's channel noise in the kit's model is 1.4 to 1.8 times the textbook formula in amplitude. That is the
kit's BSIM4 noise model at this bias, not a conversion of the bench, and the bench keeps the kit's figure.
The vbn diode's flicker at vbn is 15 nV/rtHz at 1 MHz, three times its channel noise.

The conversions were checked as follows:

- ngspice's densities are one-sided, in V/rtHz. The bias bench's 45.7 uV is their integral over positive
  frequencies, and the source above gives 46.3 uV over the same band.
- The model's sources are one-sided PSDs of fractional frequency. ``white_noise`` draws cycle averages of
  variance h0 / (2 T), and ``colored_noise`` draws rfft bins of amplitude sqrt(S N fref / 4) with the cycle
  average as sinc^2. ``tests/test_model.py`` holds both variances against their PSDs.
- Each cycle's phase gains f T y cycles, the integral of f y over the cycle.
- Before this check the bench read only transistors, and the bias source lacked the noise of the bias's four
  resistors, 14 % of its power at 1 MHz (note *Resistor noise left out of the supply sources*). The figures
  above are with the fix.

Not checked by hand: the equal split of e between the P and N sides, and the ring's own sources.

Block runs
----------

All at the bench's corner, from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with static codes from kit
buffers and the phases loaded as in ``plevane_core``.

=====================  =======================================================================================
run                    gives
=====================  =======================================================================================
band currents          operating points of bias and band DAC into the starve diode at each single bit; the
                       128 codes as their sums, checked at code 127 within 0.5 %
ring at 600, 700 MHz   frequency and starve current over the last 8 of 22 cycles at 50 steps a cycle; the
                       bias points of those ratios
kicks at 800 MHz       the ISF, the frequency from the clean cycles between kicks, the bias points (60 steps
                       a cycle)
ring at 125 and -40 C  the DCO's drift at fixed codes over the temperature range
fine cells             each cell's current, with every window latch started on; the fine DAC's noise
split delay            tau_s, the split clock after the flops' clock, on the starve bias of the 800 MHz band
bias start-up          ready after en, with the band DAC on nbias
ring release           the fall of the ring's hold after en
noise, each ratio      the starve node's pole, supply noise, and the ring stage's noise at the bias points
=====================  =======================================================================================

The band table is f = s I^e through the three ring runs, with I the band current plus the fine current of
F = 0 or F = 255 at N = 16, and the fine unit a fixed share of the band current as the fine DAC mirrors it.

Figures
-------

Each figure of a ratio is printed three times under its name, for N = 12, 14 and 16 in that order, and
signoff judges each value. A figure that the model cannot measure, because the loop does not lock or
loses lock, prints as nan and fails its row. A bandwidth whose gain does not cross -3 dB between the first
and the last tone prints as nan alone, with the reason in the log.

======================  ======  ==========================================================================
figure                  row     meaning
======================  ======  ==========================================================================
lock_time_us            yes     reset to lock, the latest of three start phases, bias start-up included
jitter_ps               yes     rms lateness of the output against the reference from 10 kHz to 25 MHz, in
                                lock, from a run of 131072 cycles with the probe tones taken out; the row
                                is at ss
bw_mhz                  yes     -3 dB point of the reference-to-output gain at eleven tones of 1.5 ps
                                from 0.1 to 7 MHz, demodulated in the same run, after the first bang-bang
                                gain measurement
peaking_db              yes     largest gain of those tones, 0 dB where every tone lies below 0 dB
bw_ring06_mhz           no      bandwidth at N = 16 with the ring's noise scaled in rms by 0.6 (R1), with
                                peaking_ring06_db and jitter_ring06_ps, and the same for 1.7 (ring17)
jitter_carry_ps         no      jitter with the lock code at F = 144.0, where t and k carry (R3), with
                                bw_carry_mhz and sigma_carry_ps
bw_boundary_n12_mhz     no      bandwidth with the lock code at F = 137.0, where m jumps by 2 (C3), with
                                its peaking, and the same at N = 14
trim_charge_lsb         no      the trim cell's charge per count, from the fine cells run (C4)
pwm_spur_dbc            no      the PWM window's reference spur at k = 4 and N = 16, through the pole
jitter_linear_ps        no      the linear loop's jitter at 1.0 MHz, for each N (see below)
p_needed_linear         no      the p at which the phase error that the sources leave gives the detector
                                the gain of a 1.0 MHz loop, for each N
fine_step_khz           no      block figures of the fit: fine LSB in the 800 MHz band, then the exponent,
                                tau, tau_s/T, ready, ring start, drift and window charges
======================  ======  ==========================================================================

Linear loop
-----------

``linear_tracking`` gives the tracking gear's closed-loop gain with the sign detector taken as
sqrt(2/pi)/sigma, the logic's latency of one cycle, the load W/N later and the pole. ``linear_jitter`` sets
sigma so that the loop's -3 dB point lies at a given bandwidth with p = P_MAX and the logic's integral step,
and integrates each source group's phase noise behind it from 10 kHz to 25 MHz. It also returns the rms
phase error that the sources leave from 1 kHz to fref/2. A bang-bang detector has the assumed gain only
where that error equals sigma, so p_needed_linear = P_MAX x error / sigma is the p that a 1.0 MHz loop asks
for. The datasheet's phase-noise plot uses the same loop at 1.0 MHz. None of these is a row's figure.

Logic bench
-----------

``benches/logic_bench.py`` builds ``plevane_ctrl`` in Icarus behind ``tb/cocotb/plevane_ctrl_bench.sv``,
which packs its ports into two vectors, and runs ``tb/cocotb/test_plevane_ctrl.py``. The cases are in
``tb/cocotb/cases.py``, and ``tests/test_model_cases.py`` runs them on the logic's cycle model. The plant is
``model/plevane.py`` with each corner's parameters from ``model/corners/``, noise included.

==========================  ====================================================================================
case                        checks
==========================  ====================================================================================
reset                       no unknown output bit in reset with unknown TDC words, clocked or not, out of reset,
                            with open loop through CTRL, in reset again, and after; every address read each time
lock at N = 12, 14, 16,     nsel at N = 16 through the search, lock within 500 cycles of reset, no lol or
every corner                cal_fail, nsel of N in lock, lock held 64 cycles within T/8, KMEAS within 6 % of the
                            plant's
table x1.25, x1.33, N = 12  lock at 600 MHz where the table reaches it, cal_fail where it does not
slow ready                  ready at 3 us: no ring or search before it, then lock in the table's band
band gap, beyond the last   cal_fail with lock never asserted (these four make calfail_flagged)
band, K x0.45, K x2.2
gain_rounding_n12           lock at N = 12 with a plant whose K is 375
ratio write                 a write of nsel in lock restarts at N = 16, drops lock and locks at 700 MHz
refused writes              11 refused writes: PSLVERR, sticky flag, CTRL, gains and KMEAS unchanged, tracking
                            kept; the flag's clearing
phase jump                  0.4 N cycles: lol, lock dropped and asserted again, lol sticky until written
temperature ramp            lock at 125 C, then to -40 C over the ramp: lock held, no lol, 3 or more hops,
                            band_hop_excursion_ps within 5 % of a period from a hop's start to 64 cycles after
==========================  ====================================================================================

It prints ``failures`` (failed checks), ``calfail_flagged``, ``reset_unknowns`` and ``band_hop_excursion_ps``.

Corner files
------------

``model/corners/{tt,ss,ff}.toml`` hold each corner's fitted parameters for the logic bench, because benches
share no results. They are written by the model bench itself:

    PLEVANE_WRITE_CORNERS=1 signoff sim signoff/plevane.toml model --corner tt

and again whenever a cell changes.

Results
-------

The block runs are ``PLEVANE_WRITE_CORNERS=1 signoff sim signoff/plevane.toml model --corner C`` on the
cells with the longer bias filter resistor and the wider vbn branch (note *Tracking bandwidth with the
quieter bias and vbn branch*), one at each corner. Those runs wrote ``model/corners/``. Every figure below
comes from the model fitted to those schematic runs.

=========================  ==========  ==========  ==========
block figure               tt          ss          ff
=========================  ==========  ==========  ==========
fine LSB at 800 MHz        180.1 kHz   148.8 kHz   193.3 kHz
ring exponent e            0.754       0.634       0.790
starve pole tau            9.17 ns     10.13 ns    8.66 ns
tau_s / T                  0.0622      0.0783      0.0519
bias ready after en        1.12 us     1.40 us     0.81 us
ring release after en      190 ns      266 ns      142 ns
f(-40 C) / f(125 C)        1.0001      0.984       1.039
trim cell, LSB per count   0.972       0.925       1.005
quarter cell, LSB          0.232       0.225       0.252
PWM spur at k = 4          -49.2 dBc   -51.7 dBc   -48.1 dBc
CPU of the block runs      6.7 min     6.3 min     16.5 min
CPU of the model           3.5 min     3.4 min     3.0 min
=========================  ==========  ==========  ==========

The starve pole is 2 % longer than with the narrower vbn mirror, whose gate now loads istarve with about
1 pF more. The whole runs took 10.4, 9.9 and 19.7 CPU-minutes on a machine that ran six to eight jobs on
its 8 cores, and each run's log gives them deck by deck. ff is still over the bench's budget of 12
CPU-minutes: its two sessions of ring runs take most of it, and we have not found why ngspice is slower
there.

Those runs printed the model's figures with the start values of the tracking gear as they were (46, 49 and
52). The start values were then set for these corners, and the model's figures below were taken again on
that logic (``model/logic.py`` with SHA-256 ``e778a1e3897a``) from each run's ``parameters.toml``:

    python3 benches/model.py --parameters RUN/spec/model/tt/parameters.toml

and likewise for ss and ff, where RUN is the run's folder. These took 3.7, 3.7 and 3.3 CPU-minutes. The
bench then ran end to end on that logic at every corner (``signoff sim signoff/plevane.toml model --corner
C``, without writing corner files) and printed every figure of the tables below unchanged, in 11.9, 11.2
and 23.6 CPU-minutes on the same busy machine.

=========================  ====================  ====================  ====================
row figure, N = 12/14/16   tt                    ss                    ff
=========================  ====================  ====================  ====================
lock_time_us               7.38, 7.46, 7.38      8.58, 7.96, 7.94      6.88, 7.44, 7.34
jitter_ps                  8.85, 7.91, 7.28      7.72, 6.74, 6.14      14.3, 12.1, 10.8
bw_mhz                     5.20, 5.29, 5.23      5.11, 5.13, 4.96      4.77, 4.81, 4.90
peaking_db                 1.16, 1.18, 1.15      1.20, 1.20, 1.27      1.28, 1.17, 1.47
jitter_linear_ps           13.0, 11.5, 10.6      10.8, 9.55, 8.65      19.3, 17.1, 15.5
p_needed_linear            15.4, 16.2, 16.8      16.3, 16.7, 17.0      20.4, 20.6, 21.3
=========================  ====================  ====================  ====================

Every ratio locks from all three start phases and holds lock through the jitter run at every corner. The
jitter row (15 ps at ss) and its stretch (11 ps) are met at ss, lock_time is met everywhere, and peaking is
met at every corner and N. The bandwidth row (0.7 to 1.4 MHz) is missed at every corner: the tracking gear
holds p at its start values of 35, 38 and 40, and the loop settles near 5 MHz. No start value gives the
bandwidth row at tt and ss together, and at a loop near 1 MHz the low tones read 2 to 3 dB (note *Tracking
bandwidth with the quieter bias and vbn branch*).

With the earlier start values of 46 to 52 the same runs printed 5.57 to 5.82 MHz and 1.65 to 3.24 dB,
with jitter at ss of 6.52 to 7.93 ps. Peaking is the largest of eleven tone gains, each with an estimated
scatter of 0.3 dB at 1.5 ps, so a figure near the row's 1.5 dB, such as 1.47 dB at ff N = 16, is not
resolved by one run. With seeds 2 and 3 of the model's noise (the rows use seed 1) the peaking was 1.48 to
2.04 dB at tt, 1.09 to 1.47 dB at ss and 1.54 to 3.27 dB at ff, so the peaking row is met at ss with
margin and at tt and ff only on seed 1.

On the revision with the TDC's dummy inputs made gate capacitors (note *Bare outputs of the TDC's dummy
inputs*), the bench ran again at every corner (``signoff sim signoff/plevane.toml model --corner C``,
without writing corner files, so ``model/corners/`` still holds the runs above). Its block runs took 7.8,
7.3 and 8.0 CPU-minutes, ff no longer over tt's, and it printed:

=========================  ====================  ====================  ====================
row figure, N = 12/14/16   tt                    ss                    ff
=========================  ====================  ====================  ====================
lock_time_us               7.38, 7.50, 7.38      8.58, 7.98, 8.20      7.08, 7.18, 7.30
jitter_ps                  8.63, 7.85, 7.18      7.82, 6.85, 6.21      11.8, 10.3, 9.33
bw_mhz                     5.22, 5.30, 5.27      5.11, 5.14, 5.05      4.83, 5.08, 4.99
peaking_db                 1.24, 1.23, 1.32      1.06, 1.21, 1.20      1.62, 1.49, 1.35
=========================  ====================  ====================  ====================

The peaking at ff, N = 12, now reads 1.62 dB on seed 1, and 1.68, 2.77 and 2.42 dB on seeds 2 to 4, so
the peaking row is missed at ff and stands in ``signoff/pending``.

Two block figures at ss need a look outside the model. The 800 MHz band at ss is band 47 (532 uA), where
the trim cells read 0.925 LSB a count with 0.054 LSB between the two cells and the quarter cell 0.225 LSB.
One band lower (band 46, 526 uA, in an earlier run at ss) they read 0.965, 0 and 0.232. The ISF of that
earlier ss run swung by up to 1.2 ps/fC between neighbouring phases, while this run's is smooth.

Review cases
~~~~~~~~~~~~

All four cases are built and print figures without rows. The values are from the same runs on the logic
``e778a1e3897a``, at N = 16 unless named, each from 65536 cycles.

===============================  =============  =============  =============
case                             tt             ss             ff
===============================  =============  =============  =============
R1, ring noise x0.6: bw, peak    5.18, 1.86     5.35, 1.27     5.26, 2.00
R1, ring noise x0.6: jitter      6.85 ps        5.63 ps        8.44 ps
R1, ring noise x1.7: bw, peak    4.76, 1.82     4.79, 1.24     0.50, 4.74
R1, ring noise x1.7: jitter      8.24 ps        7.72 ps        17.5 ps
R3, lock code on a carry:        7.21 ps,       6.12 ps,       10.0 ps,
jitter, bw                       5.10 MHz       5.09 MHz       4.95 MHz
C3, F = 137 at N = 12: bw, peak  5.07, 2.14     5.12, 1.27     4.87, 2.47
C3, F = 137 at N = 14: bw, peak  5.11, 1.61     5.29, 1.43     5.04, 2.10
C4, trim charge per count        0.972 LSB      0.925 LSB      1.005 LSB
===============================  =============  =============  =============

The bandwidths are in MHz and the peaking in dB. With p held at its start value, R1 moves the bandwidth by
at most 10 % except at ff with the ring's noise 1.7 times larger. There the phase error grows to 17.9 ps
rms, the low tones read up to 4.7 dB and the bandwidth falls to 0.50 MHz, so p = 40 has little margin for
more ring noise at ff. The carry and the rounding boundaries leave jitter and bandwidth where the plain
ratio has them. The cases' peaking comes from half the cycles of the rows' and scatters more.

Plots
~~~~~

``doc/figures/model_plots.py RUN --label LABEL [--proposal]`` draws, from a run's ``parameters.toml``:

- ``model_tuning_C.png``: the band table, every band from F = 0 to 255;
- ``model_lock_C_n12.png`` and ``_n16``: band, integrator and theta from reset, with lock marked;
- ``model_noise_C.png``: the phase noise of each source group behind the linear loop at 1.0 MHz;
- ``model_proposal_C.png`` with ``--proposal``: the note *Supply noise against the jitter budget*.

The committed plots are ``model_tuning_tt.png``, ``model_lock_tt_n16.png`` and ``model_noise_ss.png``,
drawn from the model bench's runs at tt and ss on the revision with the TDC's gate-capacitor dummies, and
``model_proposal_ss.png``, drawn from the block runs before the bias and vbn change for the note it
belongs to. The other
corners and ratios are drawn by the same command. They come from the model, and the noise plots are
estimates from simulated sensitivities and device noise.

Logic bench
~~~~~~~~~~~

The logic bench closes the loops of the RTL around this model with the committed corner files
(``python3 benches/logic_bench.py``, the ``logic`` bench of CI). On the RTL and corner files of this revision
(``signoff sim signoff/plevane.toml logic --corner tt``) it printed ``failures`` = 0, ``calfail_flagged`` = 4,
``reset_unknowns`` = 0 and ``band_hop_excursion_ps`` = 44.9, in 9.8 CPU-minutes. On the same corner files
with the earlier start values of 46 to 52 it printed 0, 4, 0 and 58.4 ps. Its cases and the earlier runs
are in ``doc/logic.rst``.

Faults
~~~~~~

``tests/faults/gain_trim_sign.patch`` raised the logic bench's failures from 0 to 29 on the corner files
before the bias and vbn change, and its fault entry failed ``logic_bench`` in that CI run. It was not run
again on the present corner files.

``tests/faults/bias_filter_bypass.patch`` turns the filter's PMOS bypass (xm30 of ``bias_bmult``) on after
ready. The model bench ran at ss on a copy of the project with the patch applied (``patch -p1`` in a copy,
then ``signoff sim signoff/plevane.toml model --corner ss`` there), on the present cells and the logic
``e778a1e3897a``, in 7.4 CPU-minutes.

===========================  ====================  ====================
figure at ss, N = 12/14/16   as drawn              bypass on after ready
===========================  ====================  ====================
jitter_ps                    7.72, 6.74, 6.14      nan, nan, nan
lock_time_us                 8.58, 7.96, 7.94      nan, nan, nan
jitter_linear_ps             10.8, 9.55, 8.65      140, 140, 140
bias share of it             1.7 ps                139.4 to 140.2 ps
===========================  ====================  ====================

With the filter shorted, no start phase of any ratio locks within 1000 cycles, the jitter runs end in
cal_fail, and the jitter row fails because it has no value. The linear estimate shows the size of the
fault: the bias alone gives 140 ps.

Not built or not shown
----------------------

- The model bench does not run the temperature ramp itself. The logic bench's ramp case does, around the
  RTL, with the drift stretched to three band steps where a corner's own drift is smaller.
- The TDC's slot thresholds are taken T/8 apart. Only tau_s is measured.
- The ISF is measured at 800 MHz only and scaled by the period at 600 and 700 MHz. Its 20 kicks leave gaps
  of up to 0.14 of a cycle between phases. In one ss run (band 46) its points swung by up to 1.2 ps/fC
  between neighbours, which raises the ring's white share, and the cause was not found.
- The model bench runs over its budget of 12 CPU-minutes at ff (see the results).
- The bandwidth row is not met. The tracking gear's p sets it, and no start value meets it at tt and ss
  together (note *Tracking bandwidth with the quieter bias and vbn branch*).
- The P and N sides of the ring are each given half the frequency's sensitivity to the starve current.
- The charge that a switching fine cell loses at each window is not measured, so the model takes none.
- The bias is taken as settled when ready rises.
- No model run has yet been compared with a transistor run. That comparison belongs to the loop bench's
  two-run form, which can import the measurement and fitting functions of ``benches/model.py``.
