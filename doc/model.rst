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
--corner tt``, cells as of this run) against numbers that do not pass through the bench's conversion. The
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

The block runs are ``signoff sim signoff/plevane.toml model --corner C`` on the cells as they stood, with
``PLEVANE_WRITE_CORNERS=1``, one at each corner.
Those runs wrote ``model/corners/``. Every figure below comes from the model fitted to those schematic runs.

=========================  ==========  ==========  ==========
block figure               tt          ss          ff
=========================  ==========  ==========  ==========
fine LSB at 800 MHz        180.0 kHz   148.7 kHz   193.3 kHz
ring exponent e            0.754       0.634       0.790
starve pole tau            8.97 ns     9.91 ns     8.47 ns
tau_s / T                  0.0622      0.0783      0.0519
bias ready after en        1.12 us     1.40 us     0.81 us
ring release after en      190 ns      266 ns      142 ns
f(-40 C) / f(125 C)        0.9998      0.984       1.039
trim cell, LSB per count   0.972       0.925       1.005
quarter cell, LSB          0.232       0.225       0.252
PWM spur at k = 4          -49.0 dBc   -51.5 dBc   -47.9 dBc
CPU of the block runs      6.2 min     6.5 min     15.7 min
CPU of the model           2.7 min     2.5 min     3.0 min
=========================  ==========  ==========  ==========

The CPU minutes were taken on a machine that ran 11 to 14 jobs on its 8 cores, and each run's log gives
them deck by deck. Those three runs took their review cases from 32768 cycles. With the 65536 cycles that
the bench now uses, the model took 3.3 to 3.8 minutes (runs below), which puts tt and ss at 10.7 to 11.5
minutes and ff near 19. At ff the two sessions of ring runs take 5.4 and 7.8 CPU-minutes against 1.2 and
3.1 at tt for the same number of cycles, so ff is over its budget of 12 minutes. We have not found why
ngspice is slower there.

The tracking gear changed several times while these runs were made, so the model's figures below were
taken again on one version of the logic (``model/logic.py`` with SHA-256 ``abea00135c98``, and the version
``a160a6479910`` before it gave the same figures), from each run's ``parameters.toml``:

    python3 benches/model.py --parameters RUN/spec/model/tt/parameters.toml

and likewise for ss and ff, where RUN is the run's folder.
The bench in its final form then ran end to end at tt and ss on the same logic (``signoff sim
signoff/plevane.toml model --corner tt``, and ss, without writing corner files).
Both printed every figure of the tables below unchanged, in 8.1 + 3.3 = 11.5 and 7.4 + 3.4 = 10.7
CPU-minutes. ff was not run again in that form.

=========================  ====================  ====================  ====================
row figure, N = 12/14/16   tt                    ss                    ff
=========================  ====================  ====================  ====================
lock_time_us               8.10, 7.60, 8.34      8.20, 8.40, 7.64      7.52, 8.80, 8.40
jitter_ps                  13.1, 12.0, 11.3      9.94, 8.78, 8.06      17.6, 16.3, 15.3
bw_mhz                     5.11, 5.17, 5.10      5.32, 5.23, 5.30      5.06, 5.09, 5.04
peaking_db                 0.92, 1.40, 1.24      1.20, 1.33, 1.64      2.69, 2.61, 2.27
jitter_linear_ps           20.9, 19.1, 18.0      15.1, 13.6, 12.5      26.5, 24.5, 23.1
p_needed_linear            25.0, 26.8, 28.6      22.9, 23.9, 24.8      27.9, 29.6, 31.8
=========================  ====================  ====================  ====================

Every ratio locks from all three start phases and holds lock through the jitter run at every corner. The
jitter row (15 ps at ss) and its stretch (11 ps) are met at ss, and lock_time is met everywhere. The
bandwidth row (0.7 to 1.4 MHz) is missed at every corner: the tracking gear holds p at its start value of
46 to 52, and the loop settles near 5 MHz. That bandwidth is also why the jitter lies well under the linear
estimate at 1.0 MHz. Peaking is missed at ss N = 16 and at ff.

The signoff runs' own figures came from the logic at their start. At ss they equal the table's. At tt
(an earlier logic) jitter differs by up to 0.3 ps and peaking by up to 0.3 dB, and at ff (also an earlier
logic) jitter by up to 0.2 ps, lock time by up to 0.98 us and peaking by up to 0.9 dB (1.78, 1.86 and
2.29 dB). Peaking is the largest of eleven tone gains, each with an estimated scatter of 0.3 dB at 1.5 ps,
so a figure near the row's 1.5 dB is not resolved by one run.

Two block figures at ss need a look outside the model. With the first law's guess of this version, the
800 MHz band at ss is band 47 (532 uA), where the trim cells read 0.925 LSB a count with 0.054 LSB between
the two cells and the quarter cell 0.225 LSB. One band lower (band 46, 526 uA, in an earlier run at ss)
they read 0.965, 0 and 0.232. The ISF of that earlier ss run swung by up to 1.2 ps/fC between
neighbouring phases, while this run's is smooth.

Review cases
~~~~~~~~~~~~

All four cases are built and print figures without rows. The values are from the same runs on the logic
``abea00135c98``, at N = 16 unless named, each from 65536 cycles.

===============================  =============  =============  =============
case                             tt             ss             ff
===============================  =============  =============  =============
R1, ring noise x0.6: bw, peak    5.00, 1.88     5.41, 2.09     5.28, 2.84
R1, ring noise x0.6: jitter      10.2 ps        7.54 ps        13.8 ps
R1, ring noise x1.7: bw, peak    4.57, 2.07     5.10, 1.24     4.82, 3.90
R1, ring noise x1.7: jitter      12.2 ps        8.81 ps        16.8 ps
R3, lock code on a carry:        10.6 ps,       7.80 ps,       14.2 ps,
jitter, bw                       4.93 MHz       5.33 MHz       5.19 MHz
C3, F = 137 at N = 12: bw, peak  5.10, 2.56     5.49, 1.43     5.09, 3.15
C3, F = 137 at N = 14: bw, peak  4.82, 2.38     5.32, 1.88     5.24, 2.56
C4, trim charge per count        0.972 LSB      0.925 LSB      1.005 LSB
===============================  =============  =============  =============

The bandwidths are in MHz and the peaking in dB. With p held at its start value, R1 moves the bandwidth by
at most 10 %, and the carry and the rounding boundaries leave jitter and bandwidth where the plain ratio
has them. The cases' peaking comes from half the cycles of the rows' and scatters more.

Plots
~~~~~

``doc/figures/model_plots.py RUN --label LABEL [--proposal]`` draws, from a run's ``parameters.toml``:

- ``model_tuning_C.png``: the band table, every band from F = 0 to 255;
- ``model_lock_C_n12.png`` and ``_n16``: band, integrator and theta from reset, with lock marked;
- ``model_noise_C.png``: the phase noise of each source group behind the linear loop at 1.0 MHz;
- ``model_proposal_C.png`` with ``--proposal``: the note *Supply noise against the jitter budget*.

The committed plots are ``model_tuning_tt.png``, ``model_lock_tt_n16.png``, ``model_noise_ss.png`` and
``model_proposal_ss.png``, drawn from the block runs above on the logic named in each title. The other
corners and ratios are drawn by the same command. They come from the model, and the noise plots are
estimates from simulated sensitivities and device noise.

Logic bench
~~~~~~~~~~~

The logic bench closes the loops of the RTL around this model with the committed corner files
(``python3 benches/logic_bench.py``, the ``logic`` bench of CI). On the RTL and corner files of this revision it
printed ``failures`` = 0, ``calfail_flagged`` = 4, ``reset_unknowns`` = 0 and ``band_hop_excursion_ps`` =
50.3, and the CI run printed the same. Its cases and the earlier runs are in ``doc/logic.rst``.

Faults
~~~~~~

``tests/faults/gain_trim_sign.patch`` raises the logic bench's failures from 0 to 29 on the committed corner
files, and its fault entry failed ``logic_bench`` in the CI run.

``tests/faults/bias_filter_bypass.patch`` turns the filter's PMOS bypass (xm30 of ``bias_bmult``) on after
ready. The model bench ran at ss on a copy of the project with the patch applied (``patch -p1`` in
a copy, then ``signoff sim signoff/plevane.toml model --corner ss`` there), and its model was taken again
on the logic ``abea00135c98`` like the table above.

=========================  ====================  ====================
figure at ss, N = 12/14/16 as drawn               bypass on after ready
=========================  ====================  ====================
jitter_ps                  9.94, 8.78, 8.06      nan, nan, nan
lock_time_us               8.20, 8.40, 7.64      nan, nan, nan
jitter_linear_ps           15.1, 13.6, 12.5      140, 141, 141
bias share of it           6.5 to 6.6 ps         139.8 to 140.6 ps
=========================  ====================  ====================

With the filter shorted, no start phase of any ratio locks within 1000 cycles, the jitter runs end in
cal_fail, and the jitter row fails because it has no value. The linear estimate shows the size of the fault: the
bias alone gives 140 ps.

Not built or not shown
----------------------

- The model bench does not run the temperature ramp itself. The logic bench's ramp case does, around the
  RTL, with the drift stretched to three band steps where a corner's own drift is smaller.
- The TDC's slot thresholds are taken T/8 apart. Only tau_s is measured.
- The ISF is measured at 800 MHz only and scaled by the period at 600 and 700 MHz. Its 20 kicks leave gaps
  of up to 0.14 of a cycle between phases. In one ss run (band 46) its points swung by up to 1.2 ps/fC
  between neighbours, which raises the ring's white share, and the cause was not found.
- The model bench runs over its budget of 12 CPU-minutes at ff (see the results).
- The bandwidth row cannot be met by the model alone: the tracking gear's p sets it.
- The P and N sides of the ring are each given half the frequency's sensitivity to the starve current.
- The charge that a switching fine cell loses at each window is not measured, so the model takes none.
- The bias is taken as settled when ready rises.
- No model run has yet been compared with a transistor run. That comparison belongs to the loop bench's
  two-run form, which can import the measurement and fitting functions of ``benches/model.py``.
