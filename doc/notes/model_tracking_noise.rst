Tracking gear against the measured DCO noise
============================================

With the noise sources that the model bench extracted at each corner, the model locks at N = 12 and 14 and
then loses lock in the tracking gear within about 600 cycles, before the first bang-bang gain measurement
(32773 cycles). Bandwidth, peaking and jitter cannot be measured, so the bench prints them as nan.

What was run, all in the model on ``model/corners/tt.toml`` with ``ring_start`` set to 0, so that N = 16
locks as well (see the note *Band search on a ring still held in reset*), seed 1:

- every source: lock at cycle 436, loss of lock at cycle 1084, the phase error 132 ps rms between;
- each source alone, p at its start value of 6: fine DAC 1.1 ps rms, starve mirror 10.2 ps, band DAC
  12.1 ps, ring 47 ps, bias 92 ps and loss of lock, vbn diode 109 ps;
- the bias's noise scaled by 0.3 and by 0.1, the bias left out, and the bias and the vbn diode left out:
  loss of lock after 1241, 809, 1975 and 16072 cycles.

The sources are flicker-like below 1 MHz. The generated fractional frequency of the bias alone changes by
about 0.3 LSB a microsecond, while the tracking gear's integral step is 7.3e-4 LSB a cycle (0.04 LSB a
microsecond) and its proportional step reaches 0.09 LSB at p = 6. A bang-bang loop cannot follow what lies
outside those two limits, whatever its linear gain.

The linear loop of the model (sign detector as sqrt(2/pi)/sigma, p = 16 with its integral step) gives the
jitter that a loop of 1.3 to 2 MHz would leave at N = 16: 13.5 to 17 ps at tt and 10.7 to 13.4 ps at ss. The
bias gives 8 to 11 ps of it at tt and the vbn diode 8 to 10 ps. The bias's noise at 100 kHz to 1 MHz comes
through the single pole of its filter with a flicker slope.

These are estimates from simulated sensitivities and device noise. The causes lie outside the model, in the
bias's flicker, the N-side starve bias, and the tracking gear's step sizes. We have not changed any of them.

Outcome
-------

Everything above was run on the tracking gear as it stood then, whose p started at 5 or 6 with a limit of
16. The logic now starts p at 46 to 52 with a limit of 63 and an integral step twice as large. On that gear
the model bench's runs at tt and ss hold lock at every ratio through
the 131072 cycles of the jitter run, and the loop's bandwidth reads about 5 MHz (see ``doc/model.rst``).

The linear loop above was also refined: ``linear_jitter`` now sets the detector's gain for a given
bandwidth and reports the p that the sources' own phase error asks for. On the block runs
that wrote ``model/corners/ss.toml`` and ``tt.toml``, with the new integral step, it gives 12.5 to 15.1 ps at ss
and 18.0 to 20.9 ps at tt for a 1.0 MHz loop, and a p of 23 to 29. Those figures are
printed by the bench as ``jitter_linear_ps`` and ``p_needed_linear``. The note *Supply noise against the
jitter budget* takes the sources apart.
