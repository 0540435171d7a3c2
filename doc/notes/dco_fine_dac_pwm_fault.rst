Fine DAC planted fault: PWM window inverted
===========================================

tests/faults/pwm_compare_inverted.patch swaps the PWM unit's switch gates, so the unit is on outside its
window, for N - m DCO cycles of each divider cycle rather than m. The thermometer, the trim cells and the
windows themselves are untouched.

At N = 16 a code F = 8t + k then delivers t + 1 - k/8 units instead of t + k/8. Each step of k falls by
one LSB, a DNL of -2 LSB, and each carry from k = 7 to the next unit rises by 15 LSB, a DNL of 14 LSB. At
N = 12 and 14 the steps differ with the rounding of m, but every step of k still falls. fine_dnl judges
the fine word at 800 MHz (N = 16), so the fault lands far outside its 1 LSB at every corner, whatever the
process. We have not run the fine bench on the patched copy: it is built on dco_core by other work.

We ran fine_dac on a copy of the project with the patch applied (schematic):

===============================  ==========  ==========  ==========
fine_dac, patched copy           tt          ss          ff
===============================  ==========  ==========  ==========
PWM unit, % of I_band            -0.2505     -0.2469     -0.2536
PWM window of 4 states           10.92       10.89       10.90
worst charge per cycle           7.99 LSB    7.99 LSB    7.99 LSB
windows missed                   0           0           0
===============================  ==========  ==========  ==========

Against the unpatched design (0.2505 %, 3.98 states and 0.17 LSB at tt) the PWM unit reads negative,
because it delivers its current in the states where its window is off, and a window of 4 states delivers
11 of the 15 states that the bench counts (states 4 to 14). Every judged cycle misses its counted charge
by N units, 8 LSB. The window gates still time correctly, since the fault sits between the window and the
cell.
