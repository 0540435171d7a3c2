Acquisition gains of the loop bench
===================================

The loop bench presets the acquisition gains, because the gain trim is not built yet. Three sets were run
on the behavioural loop (``loop_scaffold`` at tt, N = 16, half a cycle of initial phase error).

- Kp = 13·2^5 and Ki = 1·2^4 (1.6 and 0.06 LSB per T/32), from a linear model of the logic, left the phase in
  the bin beside the lock point for about 25 cycles while the integrator crept, and the gear shift came 1.1 µs
  after the loop was closed.
- Kp = 13·2^6 and Ki = 1·2^7 (3.25 and 0.5) were best in a cycle model of the integer logic with an ideal DCO,
  but rang for 1.1 µs in the behavioural loop, whose DAC load and starve pole add about half a cycle of
  latency to the model's.
- Kp = 13·2^6 and Ki = 1·2^5 (3.25 and 0.125) settled within 0.5 µs and shifted 0.76 µs after closing, with
  16 ps of wander and 8 ppm over the last microsecond.

The bench uses the third set. The product sets these gains from the gain trim, whose design must include the
DAC's load delay and the starve pole.
