Tracking gear against the measured DCO noise: analysis and design
=================================================================

The note *Tracking gear against the measured DCO noise* found that the model, run with the noise
sources of ``model/corners/*.toml``, locked and then lost lock in the tracking gear within about 600
cycles, with p at its start value of 6 and an integral step of 7.3e-4 LSB a cycle. This note gives the
analysis and the design that replaced that gear. Figures are from the model (``model/plevane.py``
with ``model/logic.py``), seed 1, unless a run of the logic bench is named. The analysis used the corner
files of an earlier model run; the files of the last run give the same sigma and p within 5 %.

What sigma_theta the measured noise gives
-----------------------------------------

The linear tracking loop of the model (``linear_tracking``: sign detector sqrt(2/pi)/sigma, the real
latency and the starve pole, each corner's sources at its own ratio) was set for a proportional gain
g = Kbb a p = 0.087 a cycle, a the phase a cycle of one quarter count, and an integral step of 1/64 of
the proportional step (1/128 in the first design). It gives 1.05 MHz with 1.1 dB of peaking, and the
phase error it leaves from 100 Hz to fref/2 is sigma_theta. The p that puts the detector's gain there
is p = 0.087 sigma / (sqrt(2/pi) a).

==========  =========  =========  ==========  ===========================
corner, N   sigma      p needed   a (ps)      integral step at that p
==========  =========  =========  ==========  ===========================
tt, 12      20.3 ps    25         0.091       8.2e-3 LSB a cycle
tt, 14      18.6 ps    27         0.076       7.7e-3
tt, 16      17.6 ps    29         0.068       7.2e-3
ss, 12      14.4 ps    22         0.073       7.2e-3
ss, 14      13.2 ps    24         0.063       6.6e-3
ss, 16      11.9 ps    24         0.055       5.9e-3
ff, 12      26.8 ps    30         0.096       9.9e-3
ff, 14      24.5 ps    32         0.083       9.0e-3
ff, 16      22.6 ps    34         0.073       8.3e-3
==========  =========  =========  ==========  ===========================

With the first design's 1/128 the same loop leaves 14 to 32 ps and needs p of 24 to 42. Per source
group at 1 MHz (1/128, N = 16): bias 14.4, 8.9 and 19.9 ps at tt, ss and ff, the vbn diode 11.4, 8.2 and
14.0 ps, the ring 5.9, 3.2 and 9.7 ps, band DAC and starve mirror 4 to 7 ps each, fine DAC 1 to 2 ps.
The plan's budget (architecture, *Budgets*) is 1 ps for the filtered bias and 4.5 ps for the DAC
branch, starve mirror and vbn diode together, 8.6 ps in all at ss. The bias is some ten times its
budget in rms and the vbn diode about twice its share alone. These sources are not the logic's; they
are reported, not changed.

The first design's p was 5 to 6 and P_MAX 16, and the step could reach N/2 + 16 quarter counts: the
noise needs p of 22 to 34 at 1 MHz, beyond both.

Why p cannot be set for 1 MHz with this noise
---------------------------------------------

sigma falls steeply as the gain rises, so the loop gain g(p) rises much faster than p: in the model at
tt, N = 16, with p held (no measurement), p = 28 gave sigma = 25.6 ps (g = 0.059), p = 36 gave 14.7 ps
(g = 0.13) and p = 44 gave 11.5 ps. Below the p where the linear loop would sit at 1 MHz there is no
stable operating point: p = 20 lost lock after 1,900 cycles. The integral step then limits the slew: in
a ramp at ff with p = 52 and no wide step (below) the phase error grew by 3 to 4 ps a cycle for 60 cycles
while the integrator moved at its step of 0.013 LSB a cycle, until loss of lock.

The dither measurement of the bang-bang gain measures the small-signal gain near the lock point, which
the flicker's slow wander hardly lowers. At p = 36 it asked for p = 16 at tt and 14 at ss (every N),
and with p set so the loop lost lock 2,000 to 14,000 cycles later in five of the six runs at tt and
ss. So with this noise the
measured bang-bang gain cannot set p: a p that gives about 1 MHz for small tones does not hold lock.

At ff the phase error left the two bins beside the lock point in 137, 48 and 25 of 1,000 reads at p of
36, 44 and 52 (first design's integral, 40,000 cycles), and p = 36 lost lock after 16,000 cycles.

The design
----------

- **Step range.** The tracking step is p plus the dither in quarter counts. Its whole trim counts
  (step >> 2) are added to the integrator's word at ceil(2^16 / N) each, so they carry into F through the
  fine map, and the quarter cell takes the rest, 0 to 3 counts. The words for a positive and a negative
  theta are formed from registers and theta's sign selects between their codes, so the q path is no
  longer. p is 6 bits, 1 to 63, and GAIN1 holds it in [5:0].
- **Start value and floor.** p starts at 46, 49 and 52 at N = 12, 14 and 16, about the p for 1 MHz at
  ff times 1.5, and the measurement can raise p but never takes it below its start value. In the model
  with the final gear at N = 16, p = 52 gave sigma = 10.5 ps at tt and 14.4 ps at ff, with 0 and 1.6 of
  1,000 reads outside the bins; p = 63 gave 10.6 and 12.9 ps; p = 36 at ff gave 24.2 ps and 16.5 of 1,000
  outside.
- **Integral step.** 1/64 of the proportional step p / (4 N), (p round(1024 / N) + 2) >> 2 in 2^-16
  LSB: 1.3e-2 to 1.5e-2 LSB a cycle at the start values, against 7.3e-4 before. The integrator ratio of
  1/64 rather than 1/128 lowers sigma by 15 to 20 % at 1 MHz for 1.1 dB of peaking rather than 0.6 dB.
- **Wide step.** Where \|theta\| > 1 in the tracking gear, the phase error has left the bins beside the
  lock point, and the integral step is 8 times larger. This is what holds lock through the bias's
  flicker bursts: without it the model lost lock at ff 265,000 cycles into the temperature ramp, with it
  the ramp held at every corner. It does not act within the bins, so small tones see the gear as before.
- **Dither and measurement.** The dither is ceil(p / 2) quarter counts, so the measurement's scatter
  stays near 9 % whatever p (with a fixed 4 counts it would be 35 % at p = 30). The measured p is
  ceil(p / 2) x 2737 / sum, the same correlation as before (R = 1.92 at lags 4 and 5, unchanged with
  the integral at 1/64), and its first measurement still comes 32,773 cycles after lock.
- **Entry.** On each entry to tracking p is doubled (to at most 63) and the integral step is 8 times
  larger, halving every 16 cycles, for 48 cycles rather than 96, because the integral step is now larger.

Expected figures at the start values, from the linear loop made self-consistent in sigma (which leaves
out the bang-bang limit cycle, so it gives the lower sigma): tt 8.5, 7.6 and 7.0 ps; ss 6.8, 6.1 and
5.4 ps; ff 11.3, 9.9 and 8.8 ps at N = 12, 14 and 16, and a small-signal bandwidth of 5.6 to 6.7 MHz
with 2.7 to 7.5 dB of peaking. The model's own runs (70,000 cycles, two gain measurements, every N held
lock) gave 10 to 12 ps at tt, 7.5 to 9 ps at ss and 14 to 18 ps at ff.

**The bandwidth and peaking rows are not met.** With these sources no p both holds lock and keeps the
tracking bandwidth within 0.7 to 1.4 MHz; the logic keeps lock and gives up the bandwidth. The start
values are constants for this noise. Once the bias's and the vbn diode's noise are near their budget,
sigma_theta falls to a few ps, the needed p to 6 to 11, and the start values and floor should come
down with them (``P_START`` in ``model/logic.py``, ``p_start`` in ``rtl/plevane_ctrl.sv``).

That third attempt was built: the bias filter's corner and the vbn diode's noise were cut as proposed in
the note *Supply noise against the jitter budget*. The linear p for 1.0 MHz came down only to 15 to 21,
and no start value gave the bandwidth row at tt and ss together. The start values are now 35, 38 and 40,
which meet the peaking row at every corner and N with the loop near 5 MHz. The figures and the causes are
in the note *Tracking bandwidth with the quieter bias and vbn branch*.

Band hops with this noise
-------------------------

A hop's excursion is the error of the step estimate, times the time the acquisition gear takes to
integrate it away, on top of the noise. The changes, each tried in the model's ramp (four hops at each
corner, ``cases.temperature_ramp`` on the cycle model) before the RTL:

- The search's last two steps, whose trial bands are neighbours and give the first estimate of a band
  step, measure for 16 cycles rather than 4. The estimate at ss was 29 LSB against a true 42 (and 52
  against 48 at tt); it is now within about 1 LSB at tt and ss. At ff it is 51 to 55 against 52.4 with the
  noise off: the TDC's wide bins beside the lock point quantize each 16-cycle sum by up to 2 units of some
  104. 32 cycles gave the same 54 in the ramp at ff and cost lock time (488 cycles in one run), so 16
  were kept.
- A boundary not yet in the store takes the step learned at the last hop, not the search's estimate.
- A hop starts on the cycle after theta changed sign. Before, the noise's wander at the hop's start
  was 28 to 57 ps of some hops' excursions.
- For a hop's first 16 cycles Ki is twice as large. Four times integrated a 3.5 LSB error at ff faster
  but rang to 94 ps; once left it at 88 ps.
- The ramp now crosses its hops: ``cases.ramp_span`` took (HOPS + 1) band steps, which left the ramp at
  ss one hop short, because the lock word lies up to 90 LSB from the hop threshold. It now takes the
  travel from the lock word to the threshold plus HOPS band steps.

Largest excursion in the model's ramp: before these changes tt 74 ps, ss 266 ps, and ff lost lock (the
wide step came after). With the changes, ff 64 to 94 ps depending on the hop gear's Ki, tt 26 to 38 ps and
ss 40 to 46 ps with Ki as built (corner files of an earlier model run). The largest at ff comes from the first
hop, with the search's estimate 3.5 LSB off, and from a learned step 2.6 LSB off for the next boundary.

With the committed corner files the logic bench (seed 2718) gave 32.8, 45.6 and 50.3 ps at tt, ss
and ff, within the 62 ps of the row. Other seeds of the plant's noise in the model's ramp gave 69.9 ps at tt
and 68.6 ps at ss (seed 1) and 50.3 and 41.6 ps at ff (seeds 1 and 2). Each miss is the first hop after
the search, whose step estimate was 2 and 4 LSB off; later hops, with learned steps, stayed within
47 ps. The pass is marginal. Not tried for want of time: a first estimate from 32-cycle windows with
several seeds (one seed at ff showed no gain), a first estimate corrected for the TDC's wide bins, and
the tracking gear in place of the acquisition gear during a hop. The noise itself, three times its
budget, is the larger lever.

The search
----------

Two more faults appeared with these corners, both fixed in the logic:

- The search's first trial band was 64, which runs at 1229 MHz at F = 128 at ff (-40 C); above
  1200 MHz N = 16 aliases, so at ff the search went up and ended in band 81 or 92 for 600 and 700 MHz.
  The search now covers bands 0 to 63 first (trial band 32 first), whose trial bands lie below
  1220 MHz at every corner and whose band 63 lies at 909 MHz or more; only where that ends in band 63
  does a second pass cover bands 64 to 127. The development plant's 800 MHz in band 73 takes that
  second pass.
- The ring's release (note *Band search on a ring still held in reset*) is handled by a state RELEASE
  of 16 cycles (320 ns) after dco_en rises, before the first search step, against a ring_start of 142,
  190 and 266 ns at ff, tt and ss.
