Loop logic
==========

``plevane_ctrl`` is the PLL's logic. It runs on the reference clock (50 MHz), reads the TDC word of the
previous reference edge, and drives the band DAC, the fine DAC with its PWM unit, trim cells and
quarter cell, the divider's ratio and the enables. From reset it enables the bias, waits for its ready,
searches the band with the divider at N = 16, sets the requested ratio, trims the loop gain, acquires
phase with a proportional-integral gear and tracks with a bang-bang gear. In lock it measures the
bang-bang gain and raises the tracking gain from its start value where the measurement asks for more,
and it hops bands when the integrator nears either end of the fine range. An APB register block with
16-bit words gives overrides and status.

The logic is in ``rtl/``. ``model/logic.py`` follows it register for register in the same integer
arithmetic, and ``tests/test_logic.py`` compares the two on every cycle.

==================  =====================================================================================
file                contents
==================  =====================================================================================
``plevane_ctrl``    synchronizers, sequencer, gain design, bang-bang gain measurement, band hops, outputs
``plevane_regs``    APB register block
``tdc_decode``      phase error theta of a TDC word
``loop_filter``     integrator and the two gears
``fine_map``        DAC codes of a fine word and a proportional step
``divider``         restoring divider, one quotient bit a cycle
==================  =====================================================================================

Ports
-----

============  =====  =========================================================================
port          dir    meaning
============  =====  =========================================================================
clk           in     reference clock
rst_n         in     reset, asynchronous, through a two-flop synchronizer
ready         in     bias ready, asynchronous, through a two-flop synchronizer
q[16:0]       in     TDC word of the previous reference edge (p7..p0, split, s, s4)
psel ...      in     APB: psel, penable, pwrite, paddr[4:0], pwdata[15:0]
prdata        out    APB read data, with pready (always 1) and pslverr
band[6:0]     out    band code
th[30:0]      out    thermometer units
m[3:0]        out    PWM unit count, round_half_up(k N / 8)
j[4:0]        out    trim count, 8 + floor(N frac) + (N k - 8 m) and the trim part of the step
u[4:0]        out    quarter cell count, N/2 at rest
nsel[1:0]     out    divider ratio, 0, 1 and 2 for N = 12, 14 and 16
dco_en        out    ring enable
bias_en       out    bias enable
lock          out    lock flag
lol           out    loss of lock, sticky
cal_fail      out    calibration failed
tracking      out    tracking gear
theta[9:0]    out    last phase error, in T/32
============  =====  =========================================================================

Units
-----

- theta is the phase error in T/32 of the DCO, from the lock point, wrapped on the 32 N span. It is never
  zero. The two bins beside the lock point read -1 and +1.
- The integrator and the fine word are 8.16: F in whole LSB and a 16-bit fraction.
- The acquisition gains Kp and Ki are a 4-bit mantissa M and an exponent E, M 2^E in 2^-12 LSB per T/32.
- The tracking integral step is M 2^E in 2^-16 LSB a cycle.
- p, the proportional step, is in quarter counts of 1/(4N) LSB.
- K, the measured loop gain, is the difference of the two 32-cycle sums of the gain trim (KMEAS). Kdco
  = K / 4096 is theta's change a cycle for 1 LSB. A fine LSB of 0.025 % of f (200 kHz at 800 MHz, from
  the frequency plan of *Plevane architecture*) gives an expected K of 32 x 128 x 32 x N x 0.025 %, which
  is 393, 459 and 524 at N = 12, 14 and 16.

Sequence
--------

The sequencer's state is in STATUS. Each state lasts the cycles given, counted in reference cycles.
RELEASE was added after the others, so it has the number 12.

===  ==========  ==============================================================================  =========
no   state       action                                                                          cycles
===  ==========  ==============================================================================  =========
0    IDLE        CTRL.en low, bias and ring off                                                  --
1    BIAS_WAIT   bias on, band 32 and F 128, wait for ready after its synchronizer               --
12   RELEASE     ring on, band 32 and F 128 at N = 16, while the ring's release passes           16
2    SEARCH      binary search of bands 0 to 63 at F = 128 and N = 16, 4 settling and 4          72
                 measuring, the last two steps 16 measuring; a second pass over 64 to 127
                 where the first ends in band 63                                                 (144)
3    CHECK       end band at F = 0 (band 0) or F = 255 (other bands)                             9
4    RATIO       requested N set, F = 128, the two TDC words after it discarded                  2
5    TRIM_UP     F = 192, 4 settling cycles and 32 summed                                        36
6    TRIM_DOWN   F = 64, 4 settling cycles and 32 summed                                         36
7    DESIGN      K checked, gains, start code and band step divided out                          18
8    ACQUIRE     proportional-integral gear from the start code                                  <= 200
9    TRACK       bang-bang gear, lock, loss of lock, bang-bang gain, hops                        --
10   HOP         acquisition gear after a band hop, lock held                                    32..200
11   FAIL        cal_fail, codes held until a restart                                            --
===  ==========  ==============================================================================  =========

A write of CTRL that changes nsel or overrides on, or sets restart, starts the sequence again from
BIAS_WAIT, and so do loss of lock and CTRL's open loop. The ratio is the sequencer's alone: N = 16 from
BIAS_WAIT to the end of CHECK, then the requested N.

The ring is enabled on the edge that enters RELEASE, three edges after ready. Its release path holds it
stopped for 142, 190 and 266 ns at ff, tt and ss (``ring_start`` of ``model/corners``), and a stopped ring
reads as a stationary phase, so the search waits 16 cycles (320 ns) before its first step's 4 settling
cycles. ``tb/tb_plant.sv`` and the model's plant both start the ring ``ring_start`` after dco_en (190 ns in
the plant of the benches).

Band search
~~~~~~~~~~~

Each step applies a trial band at F = 128 and sums theta's change over 4 cycles, each change wrapped on
the 512-unit span of N = 16. The DCO at N fref advances by 32 (N - 16) units a cycle against 16 fref, so a
sum above 128 (N - 16) means the trial band is too fast and its bit is cleared. The last two steps sum 16
cycles against 512 (N - 16); their trial bands are always neighbours and give the first estimate of a
band step. The search reads the frequency without ambiguity from 400 to 1200 MHz. It ends in the highest
band b whose F = 128 lies at or below the target.

Band 64 at F = 128 runs at 1229 MHz at ff (-40 C), above the unambiguous range, so the search first covers
bands 0 to 63 from trial band 32. Their trial bands lie below 1220 MHz at every corner, and band 63 at
909 MHz or more, above every target. Only where the first pass ends in band 63 does a second pass cover
bands 64 to 127 from trial band 96, and band 64 found too fast there gives band 63. The development plant
of the benches, 450 MHz plus 4.8 MHz a band, puts 800 MHz in band 73 and takes the second pass.

CHECK then measures band b at F = 255, or band 0 at F = 0 when the search ended there, and fails the
calibration when the target lies beyond it. This catches a target above the top band, below band 0, and a
gap between two bands. CHECK applies its F one cycle after the band, so it has a cycle more than a step.

Gain trim and gain design
~~~~~~~~~~~~~~~~~~~~~~~~~

After the two discarded words, F steps to 192 and to 64. After 4 settling cycles each side sums theta's
change over 32 cycles, unwrapped a cycle at a time on the requested span, giving S+ and S-. K = S+ - S-
is 128 LSB's worth of slope over 32 cycles. The calibration fails when K lies outside half to twice its
expected value for the requested N.

DESIGN then divides with three restoring dividers in parallel:

- Kp = round(3019899 / K) normalised to a mantissa of 8..15, which is Kp Kdco = 0.18, and Ki = Kp / 16.
  The rounding sum of ``normalise`` is six bits wide, so a quotient whose top five bits are ones carries
  into the exponent (mantissa 8) rather than wrapping to 0 (note *Gain mantissa that rounds to zero in the
  RTL*; the logic bench's case gain_rounding_n12 has K = 375).
  In the loop with one cycle plus W/N of latency and a starve pole of 5 to 20 ns this gives 3.0 to
  3.1 MHz with 2.8 to 3.6 dB of peaking.
- The integrator's start code, F = 64 - 128 S- / K, where the two slopes put N fref, to 1/256 LSB.
- The first estimate of every band step, 256 dS / K, from the 16-cycle sums of the last two trial bands
  of the search, which are always neighbours.

Acquisition
~~~~~~~~~~~

The acquisition gear applies V = I - Kp theta rounded to a whole LSB, so the trim cells stay at their
offset, and updates I by -Ki theta with theta limited to +-8 (T/4). The limit keeps the pull-in from a
large phase error from winding up the integrator, while a frequency error that holds the phase beyond
T/4 is still integrated away.

The gear shifts to tracking after a window of 16 reads within \|theta\| <= 1 that changes sign at least 3
times. The integrator is then loaded with the mean of the F applied on the 16 cycles before the shift. A
window without 3 sign changes starts again. Calibration fails when the shift has not come within 200
cycles.

Tracking and lock
~~~~~~~~~~~~~~~~~

The integrator drives F, and its fraction sets the trim count floor(N frac). The proportional step is
+p quarter counts for theta < 0 and -p for theta > 0, plus the dither. Its whole trim counts (the step
shifted right by 2) are added to the integrator's word at ceil(2^16 / N) each, so a step carries into F
through the fine map, and the quarter cell takes the rest, 0 to 3 counts above its rest of N/2. The two
words, for either sign of theta, are formed from registers, and theta's sign selects between their codes.
The integrator moves by the integral step against theta's sign, and by 8 times the step where \|theta\| > 1,
outside the two bins beside the lock point (the wide step), which holds lock through the bias's flicker.

On each entry to the tracking gear, after the gear shift or a hop, the integral step starts at 8 times its
value and halves every 16 cycles, and p is doubled (to at most 63) meanwhile, for 48 cycles. This pulls in
the up to 1 LSB of frequency that the acquisition gear leaves. Override gains apply as written.

Lock is asserted once \|theta\| <= 1 has held for 32 tracking cycles after the step is back at its value.
It is cleared only by loss of lock, a restart or cal_fail, never by a change of gear, so it holds through
the acquisition gear of a hop. Loss of lock is \|theta\| > 8 for 8 cycles in tracking, the integrator at 0
or 255.99, or a hop that has not returned to tracking within 200 cycles. It sets lol and restarts the
sequence on the next cycle.

Bang-bang gain and p
~~~~~~~~~~~~~~~~~~~~

In lock the TDC acts as a sign detector whose gain is about 0.8/sigma_theta, and the tracking loop's
proportional gain a cycle is g = Kbb p a, where a = Kdco/(4N) is theta's change a cycle for one quarter
count. For 1.05 MHz with 1.1 dB of peaking at the real latency, g = 0.087 and the integral step is 1/64 of
the proportional step.

The DCO noise measured at the corners (``model/corners``) is about three times the plan's budget, and with
it no p both holds lock and keeps the bandwidth near 1 MHz. The analysis, the runs and the design are in
the note *Tracking gear against the measured DCO noise: analysis and design*. In short, p starts at a
value that holds lock at ff and is never taken below it, and the measurement can only raise it.

- In the tracking gear, with overrides off, a dither of +-D quarter counts, D = ceil(p / 2), is added to
  the step each cycle, its sign from a 15-bit LFSR (x^15 + x^14 + 1).
- Once lock is asserted and the pull-in is done, the logic sums s (d4 + d5) / 2 over 32768 cycles, where s
  is theta's sign and d4 and d5 the dither signs applied 4 and 5 cycles earlier. Those lags hold a dither's
  effect on theta (1.80 to 1.95 of its size for tau of 20 to 5 ns, 1.92 taken) before the loop's own
  correction has much weight.
- The sum's mean is 32768 Kbb a D x 1.92 / 2, so the p for g = 0.087 is 32768 x 1.92 x 0.087 / 2 x D / sum
  = 2737 D / sum, rounded, and at most 63. Neither K nor N enters. Its scatter is about 9 % whatever p.
- p takes the measured value where it lies above the start value, and the start value otherwise: 35, 38
  and 40 at N = 12, 14 and 16.
- The integral step follows p as (p round(1024/N) + 2) >> 2 in 2^-16 LSB, normalised, which is 1/64 of
  the step: 9.8e-3 to 1.1e-2 LSB a cycle at the start values.
- The measurement repeats every 32773 cycles in lock. A hop or any other entry to tracking starts the
  window again.

With the measured noise the measurement gives less than the start value at every corner (at p = 36 it
gave 14 to 16), so p stays at its start value and the small-signal bandwidth lies well above 1.4 MHz.
The start values were set on the quieter bias filter and vbn branch for the peaking row. No start value
gives the bandwidth row at tt and ss together (``doc/notes/model_tracking_bandwidth_quiet_supply.rst``).

Band hops
~~~~~~~~~

In tracking with lock, when F reaches 224 (7/8 of the fine range) the logic moves one band up, and when F
falls below 32 one band down, never past band 127 or band 0. The hop starts on the cycle after theta
changed sign, so that the phase lies near the lock point when it starts and the noise's wander does not
add to the hop's own excursion. The integrator is loaded with its value less (or plus) the step of the
boundary crossed, and the acquisition gear runs for at least 32 cycles, its gear-shift window opening
after 16. Before the window opens, Ki is twice as large, so the error of a step estimate, a few LSB, is
integrated away in about half the time. On the return to tracking, the step of that boundary is learned
as the integrator's change across the hop, rounded to a whole LSB. Steps are kept in a direct-mapped store
of 16 entries with tags, so any 16 neighbouring boundaries are held together. Others use the step learned
at the last hop, or the search's estimate before the first hop. The store is cleared when a search
starts. There are no hops with overrides on.

Fine map
--------

A word F = 8t + k with a fraction turns on t thermometer units, m = round_half_up(k N / 8) cycles of the
PWM unit, j trim counts and u quarter counts. Over a reference period the DAC delivers on average

    8t + 8m/N + j/N + u/(4N) - 8/N - 1/8 LSB,

which equals F + floor(N frac)/N + step/(4N) exactly, the trims' offset of 8 and the quarter cell's rest
of N/2 taken away. The bench checks the codes against this mean for every F at both ends of every trim
count's fractions and steps of -20 to 20 at each N.

Register block
--------------

Addresses are byte addresses of 32-bit words, holding 16 bits each. A write is refused with PSLVERR, and
sets the sticky flag in STATUS, when a field is out of range or a reserved bit is set, or when it goes to
KMEAS or PHERR. A refused write changes nothing else.

=======  ======  ======================================================  ===================  ======
address  name    fields                                                  on read              reset
=======  ======  ======================================================  ===================  ======
0x00     CTRL    [0] en, [2:1] nsel (3 refused), [3] restart, [4] open   the fields,          0x0005
                 loop, [5] overrides on                                  restart as 0
0x04     BAND    [6:0] band override                                     present band         64
0x08     FINE    [7:0] F override                                        present F            128
0x0C     GAIN0   [3:0] Kp M, [7:4] Kp E, [11:8] Ki M, [15:12] Ki E;      present gains        0x4B9B
                 M is 0 or 8..15, E at most 11
0x10     GAIN1   [5:0] p, [7:6] reserved, [11:8] integral step M         present gains        0x6924
                 (0 or 8..15), [15:12] its E
0x14     STATUS  [0] lock, [1] lol, [2] cal_fail, [3] refused write,     --                   --
                 [4] tracking, [11:8] state; writing 1 to [1] or [3]
                 clears it
0x18     KMEAS   read only                                               K                    0
0x1C     PHERR   read only                                               theta                0
=======  ======  ======================================================  ===================  ======

Open loop and overrides
-----------------------

With CTRL's open loop set, the presets (BAND and FINE, with no fraction, the trims at their offset and u
at N/2), the requested nsel and both enables reach the outputs without a clock edge, also while the logic
is held in reset, and the sequence waits in BIAS_WAIT. With overrides on, the presets stay on the outputs
while the sequence is in BIAS_WAIT, and once ready is seen the loop starts in the acquisition gear from
them with the gains of GAIN0 and GAIN1, without search, trim, hops or dither.

The loop bench's wrapper ``benches/loop_top.sv`` holds CTRL (en, overrides on, open loop from its port,
NSEL), BAND, FINE, GAIN0 and GAIN1 through the register block's backdoor from time zero, because the
bench gives no clock edge out of reset before it closes the loop. It ties ready high. Its parameters are
NSEL and the two gain words GAIN0 and GAIN1 in the format above (defaults 0x68AD, Kp 3.25 and Ki 0.125 LSB
per T/32, and 0x8810, p 16 and a step of 1/32 LSB). It stops the run on values that a write would refuse.

Timing
------

The path from q through the decode, the filter and the fine map to the output registers must meet setup
in one reference cycle at ss_100C_1v60 with a 5 % derate. ``make -C tb timing`` synthesizes the logic
with yosys (``read_slang``, ``synth``, ``abc`` against the kit's ss_100C_1v60 Liberty with the script
``tb/timing.abc``), times the netlist with OpenSTA at 20 ns, and fails when a slack is missing or
negative. q arrives 1 ns after the edge, and the outputs must settle within 10 ns, before the DAC latches
load at W/N. The run does not buffer the synchronized reset's net of some 900 loads, so recovery on it is
left to the flow. The run of the logic as delivered gave:

=================================  ===========
path                               setup slack
=================================  ===========
q to registers                     5.02 ns
all paths (outputs at 10 ns)       4.95 ns
=================================  ===========

The tracking step's two words and two fine maps are selected by theta's sign after the maps, and the wide
integral step by \|theta\| after the two sums; the slack of q to registers was 4.86 ns before these changes.
The same run maps the logic to 13410 cells of 83000 um2, 883 of them flip-flops, with the buffers and
sizes of a delay-driven mapping. The measures that brought the first complete version's 53.7 ns within the
cycle are in the note *Setup of the loop logic at the slow corner*.

Verification
------------

``make -C tb test`` runs two self-checking benches in Icarus, ``tb/tb_loop_top.sv`` and
``tb/tb_plevane_ctrl.sv``. Both close the loop around ``tb/tb_plant.sv``, a phase-domain DCO at the
reference rate that takes the linear mean of the codes, loads them half a cycle after the edge, and returns
each TDC word one edge after its capture. Its bands are 4.8 MHz apart unless a case says otherwise, and
its fine LSB is 0.025 % of f.

================================  ===========================================================================
case                              checks
================================  ===========================================================================
reset                             no unknown output in reset or after, with unknown TDC words; bias enable two
                                  edges after reset, the ring three edges after ready, in RELEASE
decode                            every slot, split and state at each N, the lock point and wrap, one bubble
fine map                          linear mean, thermometer, rounding of m, ranges of j and u, known codes
calibration at N = 16, 14, 12     nsel 16 in the search and N after; the searched band; KMEAS within 4 % of
                                  the plant's K; Kp within 9 % of 0.18 / Kdco and Ki = Kp / 16; lock within
                                  500 cycles of reset; the DCO within 0.3 LSB of N fref over 64 cycles;
                                  FINE and BAND
registers                         reset values, 14 refused writes each with nothing else changed, sticky flag
                                  and its clearing, present gains with and without overrides
search at N = 16 for N = 12       table 1.25 and 1.33 times nominal: lock at 600 MHz
end bands and gaps                target at F 200 of band 127 and F 60 of band 0 lock there; beyond band
                                  127 or below band 0 fail in CHECK; a gap between bands 73 and 74 fails
acquisition time-out              a jump of 30 LSB in the fine response over the lock code: cal_fail after
                                  exactly 200 cycles of acquisition
K out of range                    fine LSB 0.45 and 2.2 times nominal fail, 0.6 and 1.8 lock
ratio change                      garbage in the two words after it leaves KMEAS unchanged
restarts                          a write of nsel restarts at N = 16 and locks at the new N; restart bit
loss of lock                      7 cycles at theta 12 keep lock, 8 at -12 raise lol and restart; clearing
overrides                         acquisition from the presets with the override gains, no search or trim;
                                  a drift to the integrator's rail raises lol; no hop
gears, by injected TDC words      the integrator moves for theta 100 as for 8; windows with 1 and 2 sign
                                  changes start again, one with 3 shifts on its 16th read; the step is
                                  63 +- 20 for 48 cycles of pull-in at p = 40, then 40 +- 20; lock on the
                                  32nd read within one bin
open loop, as the loop bench      presets with no clock edge in reset, held until the first closed edge,
                                  acquisition from them and lock
open loop through CTRL            presets on the edge that writes it, the sequence held, search on clearing
band hop                          bands 3 % apart near the target and a slow drift: one band up at F 224,
                                  lock held and tracking dropped through it, \|theta\| within 8, learned step
                                  within 4 LSB of the plant's; the store gives it for a hop back and the
                                  estimate for a boundary not yet crossed
end band guards                   F past 224 in band 127 and below 32 in band 0: no hop, lock held
bang-bang gain                    measured p at 12 and 24 ps of jitter: 25 to 42 at 24 ps and a ratio of 1.4
                                  to 2.4; p itself the larger of the measurement and 40
loop bench wrapper                presets before any reset and in reset with no clock edge, two edges, loop
                                  closed, acquisition from the presets, gear shift and lock
================================  ===========================================================================

The run of ``make test`` on the logic as delivered passed with no failure (948922 checks in
``tb_plevane_ctrl``). It reported, among others:

- lock 454, 381 and 366 cycles after reset at N = 16, 14 and 12 (ready 66 cycles after reset; 800 MHz lies
  in band 73 of this plant, so N = 16 takes the search's second pass), with KMEAS 519, 456 and 392 against
  the plant's 522.7, 457.4 and 392.0;
- lock at 600 MHz 304 cycles after the ready for the tables 1.25 and 1.33 times nominal at N = 12;
- a hop from band 74 after 42112 cycles of drift, 48 cycles in the acquisition gear, \|theta\| up to 4, and
  a learned step of 119 LSB against the plant's 120.0 (first estimate 119);
- a measured p of 22 at 12 ps and 37 at 24 ps of jitter, where 0.8/sigma_theta gives 33 at 24 ps;
- the wrapper's gear shift 46 cycles and lock 78 cycles after the loop closed.

``tests/test_logic.py`` checks the model's arithmetic with known answers and compares the RTL with the
model on every output of every cycle, through ``tb/tb_vectors.sv``: the decode on all clean codes, every
one-bubble code and random words; the fine map on random words and steps; closed-loop runs at each N with
garbage words, APB traffic and writes of nsel; a run with resets in mid-run, open loop held through the
backdoor from reset and released, and open loop written through CTRL; and a run through a hop and the first
measurement of the bang-bang gain. ``tests/test_logic_design.py`` checks the gains' bandwidth in the linear
loop, the model's lock from 48 starts, and pull-in from presets up to 64 LSB off the lock code.

The planted fault ``tests/faults/gain_trim_sign.patch`` makes K negative, so calibration fails at every N
and the bench fails on its first calibration. The bench also fails on each of 26 other slips tried in
altered copies of the logic (note *Slips that passed the logic bench*).

Logic bench
~~~~~~~~~~~

``benches/logic_bench.py`` runs the RTL under cocotb in Icarus around the model's plant with each corner's
parameters (``model/corners``, as committed), the plant taking the noise
sources of the case's ratio only (``Parameters.for_ratio``; before, it summed the sources of all three
ratios). Its cases are those of the plan: lock from reset at N = 12, 14 and 16 at tt, ss and ff; the
table 1.25 and 1.33 times the tt table at N = 12; a slow ready; a band gap, a target beyond the last band
and K at 0.45 and 2.2 times the logic's expected K, each ending in cal_fail with lock never asserted;
K = 375 at N = 12 (gain rounding); a write of nsel while locked; refused writes; a reference phase jump;
and the ramp from 125 to -40 C at N = 16 through four hops at each corner. The ramp at each corner is
stretched to cross its hops (``cases.ramp_span``).

The run ``python3 benches/logic_bench.py`` of the logic as delivered gave
failures = 0, calfail_flagged = 4, reset_unknowns = 0 and band_hop_excursion_ps = 50.3 (tt 32.8, ss 45.6
and ff 50.3 ps, against the 62 ps of the row ``band_hop_excursion``), in 9.7 CPU-minutes. Lock came 336 to 410 cycles after the start at the
nine corner cases (limit 500). The excursion holds for the bench's seed of the plant's noise, but not for every seed: the model's
ramp with seed 1 gave 69.9 ps at tt and 68.6 ps at ss (ff 50.3 ps; seed 2 at ff 41.6 ps), each at the
first hop after the search, whose step estimate was 2 and 4 LSB off. The same design on the ff
parameters that an earlier model run wrote gave 88 ps at ff. The figure is therefore a marginal pass, not a robust one;
the note *Tracking gear against the measured DCO noise: analysis and design* lists what was tried.

Not built or not shown here
---------------------------

- Bandwidth, peaking and jitter against the specification's rows come from the model bench. With the
  noise sources as measured, the tracking gear holds lock at a small-signal bandwidth well above
  1.4 MHz (see *Bang-bang gain and p*).
- The K window accepts an alias at exactly twice the frequency (note *K window and an alias at twice
  the frequency*). The search at N = 16 is what prevents one.
- Recovery of the synchronized reset and hold are not timed here.
