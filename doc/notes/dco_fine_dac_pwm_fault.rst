Fine DAC planted fault: PWM window inverted
===========================================

tests/faults/pwm_compare_inverted.patch swaps the PWM unit's switch gates, so the unit is on outside its
window, for N - m DCO cycles of each divider cycle rather than m. The thermometer, the trim cells and the
windows themselves are untouched.

At N = 16 a code F = 8t + k then delivers t + 1 - k/8 units instead of t + k/8. Each step of k falls by
one LSB, a DNL of -2 LSB, and each carry from k = 7 to the next unit rises by 15 LSB, a DNL of 14 LSB. At
N = 12 and 14 the steps differ with the rounding of m, but every step of k still falls. fine_dnl judges
the fine word at 800 MHz (N = 16), so the fault lands far outside its 1 LSB at every corner, whatever the
process. The fine bench on a patched copy read 14.93 LSB at tt (``doc/dco_benches.rst``).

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

Fault entry
-----------

The fine bench would judge the fault on ``fine_dnl``, but a fault entry reruns its row at every corner
and sample, and the fine bench's nine runs take some 65 CPU-minutes. The entry in
``signoff/plevane.toml`` is aimed at the own row ``pwm_window_charge`` on fine_dac's
``pwm_window_states`` instead: the PWM unit's charge in a window of 4 states, in states of a unit's
current. The row takes 3 to 5 states. A window's error in states enters the fine word's DNL at the step
from k = 0 to 1 and at the carry from k = 7, and at N = 16 one state is half an LSB, so 1 state leaves
the other half of ``fine_dnl``'s 1 LSB to the units and the trims.

fine_dac's clock is now a smooth source (the tanh of a sine with 60 ps edges, behind the same 50 ohm and
kit buffers), which took the run at tt from 13.9 to 9.9 minutes and moved ``pwm_window_states`` from
3.977 to 3.928 states. We ran the bench on this branch and on a copy of it with the patch applied
(``signoff sim -j 1 signoff/plevane.toml fine_dac --corner C``, schematic, no mismatch):

======  =================  ==============  ================  ================  ==============
corner  pwm_window_states  with the fault  charge_err_lsb    with the fault    run time (min)
======  =================  ==============  ================  ================  ==============
tt      3.928              10.891          0.149             8.004             9.9 and 9.2
ss      3.930              10.835          0.318             7.921             6.3 and 7.7
ff      4.019              11.016          0.162             7.778             13.4 and 11.0
======  =================  ==============  ================  ================  ==============

The row is met at every corner without the fault and missed by 5.8 to 6.0 states with it. The run times
(without and with the fault) are wall-clock minutes of one ngspice process beside six to eight other
simulations on the 8-core machine, since the deck prints no CPU time of its own. The row and its fault
entry add some 58 minutes of fine_dac to CI, against some 65 CPU-minutes that the fault alone would take
on ``fine_dnl``.
