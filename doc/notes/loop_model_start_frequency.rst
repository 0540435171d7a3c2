Model run started from a frequency the ring had not reached
===========================================================

The first run of the two-run form at ss (``signoff sim signoff/plevane.toml loop --corner ss``, schematic)
printed model_err_pct = 20.47 %, over the 20 % of row ``model_agreement``. The transistor run took back
70 % of the step and the model 88 %, and the model's lateness ran 16 to 60 ps ahead of the transistors'
from the step on. Already in the first closed cycle, before the step, the transistor lock point moved 4.5 ps
less late than the model's, which is 1.5 fine LSB of frequency (122.5 kHz a LSB at ss).

Cause
-----

The model took the DCO's frequency at the presets as the mean of p0 over the whole divider cycles from
16 ns to the first acquisition code, and the ring was still speeding up in that window. Its stage supplies
started from the running levels that dco_common's law gives at tt, which are some 10 % off at ss, and the
starve node's pole at ss is near 10 ns. The mean, 799.65 MHz, lay 3.2 LSB under the preset runs'
interpolation, and below the frequency the ring ran at after the closing edge. At tt the same window read
0.4 LSB under the interpolation, and the model agreed within 2.5 %.

Fix
---

The model takes the frequency over the last whole divider cycle before the first acquisition code, the one
closest to the run that it is compared with. At ss that cycle read 799.92 MHz, 1.0 LSB under the
interpolation, and the bench then printed 7.3 %, with the transistor run's lateness the same as before to
0.1 ps. The preset runs now also save the stage supplies, and their running levels start the transistor
run's supplies in place of dco_common's law at tt. That start changed neither run's lateness at tt or ss.
