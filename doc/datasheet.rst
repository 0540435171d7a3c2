Plevane datasheet
=================

Plevane is an eight-phase all-digital PLL for SKY130. It multiplies a 50 MHz reference by 12, 14 or 16 to
600, 700 or 800 MHz and gives eight phases 45° apart. The DCO is a four-stage pseudo-differential ring
starved by a seven-bit band DAC and an eight-bit fine DAC. The band DAC also sinks a sixteenth of its
selected current through a copy branch, and every fine cell is mirrored from that copy, so the fine LSB is a
fixed share of the band current at any corner. The fine DAC's upper five bits switch a thermometer of 31
unit cells, and its lower three bits set k, for which one more unit is on for the first round(kN/8) DCO
cycles of each reference cycle. Two trim cells of one LSB add j/N LSB on average for the integrator's
fraction, and a quarter-LSB cell carries the tracking gear's proportional step. Every window is a flop on
the divider's clock.

The logic calibrates the loop from reset: it waits for the bias, searches the band at N = 16, sets the
ratio, trims the loop gain from two slopes, acquires phase with a PI gear and tracks with a bang-bang gear
that hops bands as the temperature drifts. Its registers and sequence are in ``doc/logic.rst``.

This revision is a schematic design. No block is drawn yet, the closed loop's two-run form does not
finish within its time at the fast corner, and the logic's flow is not built.

Operating conditions
--------------------

==================  =======================================
supply              1.8 V ±5 %
temperature         -40 to 125 °C
reference           50 MHz CMOS clock
output              600, 700 or 800 MHz, eight phases
==================  =======================================

Analog core ports
-----------------

``plevane_core`` holds every analog block, the kit buffers between the logic and the DACs and the phase
loads. The logic (``plevane_ctrl``) runs on the buffered reference.

============  =========  ==============================================================
port          direction  function
============  =========  ==============================================================
refin         in         reference from the pad
ref           out        buffered reference, the logic's clock
ready         out        bias ready
q16..q0       out        TDC word (phases, split flop, s and s4)
band6..band0  in         band code
th30..th0     in         fine thermometer
m3..m0        in         PWM window length in states
j4..j0        in         trim word
u4..u0        in         quarter-cell window length in states
nsel1..nsel0  in         ratio select (0: N = 12, 1: 14, 2: 16)
dco_en        in         ring enable
bias_en       in         bias enable
pad0..pad7    out        phases after the PHY's strobe drivers
============  =========  ==============================================================

Performance
-----------

The specification's rows and the project's own, each at its corners. "Schematic" figures come from ngspice
runs of the cells on the SKY130 kit, "model" figures from ``model/plevane.py`` fitted to the transistor runs
of the blocks at that corner. Jitter and the noise plots are estimates from simulated sensitivities and
device noise. Every run is ``signoff sim signoff/plevane.toml BENCH --corner C`` on this revision unless
another command is named.

======================  ===============  =======================  =======================  =======================  ========================
row                     limit            tt                       ss                       ff                       source, bench
======================  ===============  =======================  =======================  =======================  ========================
dco_bottom              ≤ 600 MHz        453 MHz                  438 MHz                  526 MHz                  schematic, ``dco``
dco_top                 ≥ 800 MHz        1268 MHz                 1038 MHz                 1626 MHz                 schematic, ``dco``
band_overlap            ≥ 3 %            4.29 %                   3.20 %                   3.63 %                   schematic, ``dco``
fine_step               ≤ 250 kHz        171 kHz (a)              122 kHz (a)              189 kHz (a)              schematic, ``fine``
fine_monotonic          ≥ 0 LSB          0.926 LSB (a)            0.973 LSB (a)            0.877 LSB (a)            schematic, ``fine``
fine_dnl                ≤ 1 LSB          0.107 LSB (a)            0.030 LSB (a)            0.137 LSB (a)            schematic, ``fine``
phase_spacing           ≤ 10 ps          2.50 ps (a)              3.41 ps                  4.27 ps (a)              schematic, ``phases``
duty_low                ≥ 48 %           49.51 % (a)              50.08 %                  49.57 % (a)              schematic, ``phases``
duty_high               ≤ 52 %           50.02 % (a)              50.69 %                  50.45 % (a)              schematic, ``phases``
jitter (at ss)          ≤ 15 ps                                   6.21 to 7.82 ps                                   model, ``model``
lock_time               ≤ 10 µs          7.38 to 7.50 µs          7.98 to 8.58 µs          7.08 to 7.30 µs          model, ``model``
bandwidth               0.7 to 1.4 MHz   5.22 to 5.30 MHz         5.05 to 5.14 MHz         4.83 to 5.08 MHz         model, ``model``
peaking                 ≤ 1.5 dB         1.23 to 1.32 dB          1.06 to 1.21 dB          1.35 to 1.62 dB          model, ``model``
logic_bench             0 failures       0                                                                          RTL and model, ``logic``
logic_calfail           ≥ 1 case         4                                                                          RTL and model, ``logic``
logic_reset             0 bits           0                                                                          Icarus, ``logic``
bias_current            4.25 to 5.75 µA  4.97 to 5.17 µA          4.87 to 5.15 µA          5.00 to 5.22 µA          schematic, ``bias``
bias_ready              ≤ 1.5 µs         1.19 µs                  1.40 µs                  1.01 µs                  schematic, ``bias``
bias_filter_corner      2.5 to 5 kHz     3.23 to 3.70 kHz         2.60 to 2.94 kHz         4.12 to 4.77 kHz         schematic, ``bias_noise``
carry_overshoot         ≤ 0.25 LSB       0 LSB                    0 LSB                    0 LSB                    schematic, ``fine_carry``
tdc_monotonic           0 steps          0                        0                        0                        schematic, ``tdc_sweep``
tdc_whole_cycle         0 edges          0                        0                        0                        schematic, ``tdc_sweep``
band_hop_excursion      ≤ 62 ps          44.9 ps                                                                    RTL and model, ``logic``
lock_tt, lock           ≤ 100 ppm        6.19 ppm                 2.92 ppm                 7.91 ppm (b)             schematic, ``loop``, settling run
lock_tt_wander,         ≤ 100 ps         6.55 ps                  7.39 ps                  23.3 ps (b)              schematic, ``loop``, settling run
lock_wander
power                   ≤ 22 mW at tt    11.54 mW                 10.92 mW                 12.42 mW (b)             schematic, ``loop``, transistor run
model_agreement         ≤ 20 %           4.30 %                   7.40 %                   6.76 % (b)               schematic and model, ``loop``
loop_count              0 cycles         0                        0                        0 (b)                    schematic, ``loop``, transistor run
loop_correction         towards lock     1                        1                        1 (b)                    schematic, ``loop``, transistor run
======================  ===============  =======================  =======================  =======================  ========================

(a) Run on an earlier revision and not repeated: the fine rows and the tt and ff phases rows before the
TDC's dummy inputs became gate capacitors, which moves each phase's load by under 0.5 % of a flop's
charge (``doc/notes/tdc_dummy_outputs.rst``), and the ff phases rows also before the ring's vbn branch was
made four times wider.

(b) At ff the ``loop`` bench does not finish within its 30 minutes, so CI's run of it fails there
(``doc/notes/loop_ff_run_time.rst``). The ff figures come from a run of the same script outside CI with a
time-out of 100 minutes (``doc/loop.rst``).

The ``dco``, ``fine`` and ``phases`` benches and the TDC sweep at ss and ff ran with ``signoff sim``
outside CI (``doc/dco_benches.rst`` and ``doc/tdc_sweep.rst``). The bias rows hold at -40 and 125 °C and at
1.71 and 1.89 V on each corner. The model's figures cover N = 12, 14 and 16. The ``loop`` bench closes the
loop in the specification's two-run form at 800 MHz (``doc/loop.rst``). Its settling run has a behavioural
DCO and divider fitted at the corner, with the transistor TDC and the logic, and its transistor run is ten
reference cycles of the whole core from the corner's presets with a +T/4 reference step. At N = 12 and tt
it gave 3.0 ppm, 42.7 ps, 9.24 mW and 8.6 % (``signoff sim benches/long.toml loop_n12 --corner tt``).

Model figures for each ratio
----------------------------

From the model bench at each corner (``model``, model on schematic block runs, logic as committed). Lock
time counts from reset, with the bias's start-up at that corner.

=============  =======================  =======================  =======================
figure         tt, N = 12 / 14 / 16     ss                       ff
=============  =======================  =======================  =======================
lock time      7.38 / 7.50 / 7.38 µs    8.58 / 7.98 / 8.20 µs    7.08 / 7.18 / 7.30 µs
jitter         8.63 / 7.85 / 7.18 ps    7.82 / 6.85 / 6.21 ps    11.8 / 10.3 / 9.33 ps
bandwidth      5.22 / 5.30 / 5.27 MHz   5.11 / 5.14 / 5.05 MHz   4.83 / 5.08 / 4.99 MHz
peaking        1.24 / 1.23 / 1.32 dB    1.06 / 1.21 / 1.20 dB    1.62 / 1.49 / 1.35 dB
=============  =======================  =======================  =======================

Jitter is rms, integrated from 10 kHz to 25 MHz. The specification states it at ss. The bandwidth lies near
5 MHz at every corner, outside the 0.7 to 1.4 MHz of the row. The bias filter and the vbn branch were
rebuilt for lower noise, but no start value of the tracking gear's p gives the row at tt and ss together,
so p starts where the peaking row was met on the model's seed (``doc/notes/model_tracking_bandwidth_quiet_supply.rst``,
the third recorded attempt). On this revision the peaking at ff is 1.62 dB at N = 12 on that seed and 1.68
to 2.77 dB on three others, so the peaking row is missed at ff. The plots below are drawn by ``doc/figures/model_plots.py`` from this revision's
model bench runs at tt and ss (``signoff sim signoff/plevane.toml model --corner tt``, likewise ss).

.. image:: figures/model_tuning_tt.png

.. image:: figures/model_lock_tt_n16.png

.. image:: figures/model_noise_ss.png

The tuning curves show every band of the model's table at tt from F = 0 to 255, the lock plot the band,
integrator and phase error from reset at N = 16, and the noise plot each source group's phase noise at ss
behind the linear loop at 1.0 MHz. ``doc/figures/model_plots.py`` draws them, and the other corners, from a
model bench run.

The whole transistor loop at tt (schematic, ``make loop`` on this revision) closed with half a DCO cycle
of phase error, reached the tracking gear 0.90 µs later and held its phase error within the two bins beside
the lock point for the microsecond after, with 28.9 ppm of ratio error, 22.4 ps of wander and 11.62 mW
(``doc/loop_tt.rst``).

.. image:: figures/loop_lock_tt.png

Block figures
-------------

Schematic, at the sign-off corners.

==============================  ==========================  ==========================  ==========================
figure                          tt                          ss                          ff
==============================  ==========================  ==========================  ==========================
bias reference current          4.908 µA                    4.873 µA                    5.198 µA
bias ready after enable         1.13 µs                     1.40 µs                     0.82 µs
bias power                      0.127 mW                    0.130 mW                    0.131 mW
band DAC current at code 0      230.7 µA                    228.5 µA                    244.2 µA
band DAC step                   6.530 µA                    6.442 µA                    6.920 µA
band DAC full scale             1060 µA                     1047 µA                     1123 µA
band DAC DNL                    0.009 step                  0.020 step                  0.008 step
copy branch error               1.10 %                      2.47 %                      1.36 %
fine unit, share of I_band      0.2508 %                    0.2473 %                    0.2539 %
trim cell, share of I_band      0.0300 %                    0.0292 %                    0.0311 %
fine window error, largest      60 ps                       82 ps                       69 ps
fine step across a carry        1.015 LSB                   1.020 LSB                   1.018 LSB
ring at 0.28 / 0.5 / 0.66 mA    529 / 819 / 982 MHz         513 / 761 / 875 MHz         588 / 921 / 1129 MHz
starve current for 800 MHz      0.485 mA                    0.552 mA                    0.416 mA
ring and buffer power           4.84 and 3.69 mW            4.68 and 3.41 mW            4.96 and 4.16 mW
divider settling of s           332 ps                      438 ps                      263 ps
divider power                   0.56 mW                     0.52 mW                     0.61 mW
sense flop clock to q           148 ps                      200 ps                      116 ps
sense flop aperture             16 ps                       24 ps                       14 ps
split delay τs                  78.2 ps                     99.4 ps                     64.8 ps
dummy flop input charge error   0.17 %                      0.18 %                      0.45 %
==============================  ==========================  ==========================  ==========================

Benches: ``bias``, ``band_dac``, ``fine_dac``, ``fine_carry``, ``ring`` (ideal starve current, every phase
loaded as in the core), ``divider``, ``sa_flop``, ``tdc`` and ``tdc_dummies``. The bias figures are at each corner's own
temperature and supply, and ss runs at 125 °C and ff at -40 °C.

Figures not yet measured
------------------------

The reference spur, the logic's routed timing and every figure of an extracted layout are not measured
yet. They stand in ``signoff/pending`` with their
reasons.
