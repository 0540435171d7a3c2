Ring and phase buffer duty cycle
================================

The buffered phases came out high in the ``ring`` testbench at tt and 0.5 mA:

- ``duty_max_pct`` = 52.17 with ring inverters at P/N = 2, equal starve currents and a buffer of 2/6 um and
  5/13 um. The ring nodes alone were at 50.9 % at VDD/2 and the buffer added 1.5 %.
- ``duty_max_pct`` = 51.14 after the N starve device was made 7 % stronger and the buffer was changed to
  2/7 um and 5/15 um. The ring nodes were still at 50.85 %.

The starve ratio hardly moves the ring's duty cycle. The crossing of a stage's two outputs is set by the P/N
ratio of the main and cross-coupled inverters, and at P/N = 2 it sat above VDD/2. The buffer's first stage
sees 220 ps edges, and its rise and fall delays were matched with a ramp of that slope rather than by its DC
threshold.

With the ring inverters at P/N = 1.5 the testbench gives ``duty_min_pct`` = 50.40 and ``duty_max_pct`` =
50.44 at tt, 49.78 to 49.82 at ss and 50.68 to 50.71 at ff.
