Fine DAC window timing
======================

Every window of the fine DAC (PWM unit, trim A, trim B and the quarter cell) is registered on ``ck``, the
divider's ``k4``, so that it lasts exactly its count of DCO cycles. The windows start in state 0 after the
load and end at the clock edge that follows their last state. The PWM window therefore never reaches state
N-1, where the thermometer changes, and a carry such as F = 103 to 104 joins two codes without a step.

Comparator and incrementer
--------------------------

The first registered design computed each window's next value as ``s4 + 1 < count`` with one shared
incrementer on ``s4`` and four carry-chain comparators, the incrementer forced to 0 while ``ld`` is high.

- fine_carry at tt (schematic) gave carry_overshoot_lsb = 0 and carry_step_lsb = 1.013.
- fine_carry at ss (schematic) stopped with "the carry steps by -127 and -127 LSB": the PWM window for
  m = 14 lasted 15 states. A waveform of the same deck showed the comparator's output falling 1.07 ns after
  the ``k4`` edge, 0.18 ns before the next edge, so the window flop missed it.
- A window test at ss, 125 C and 1.71 V (divider and fine DAC alone, every count from 0 to 16 in turn)
  gave PWM windows one state long for m = 2, 6, 10 and 14. These are the counts where the incrementer's
  bit 1 and the comparator's four series NMOS both switch: 0.33 ns in the incrementer and 0.67 ns in the
  comparator.

We removed the incrementer and the magnitude comparison from the path. The code inputs pass through a
decrementer before their latches, so each latch holds d = count - 1 in both polarities. The window flop
takes ``stay = w and (s4 != d)`` outside the load state, which is an equality of four pass-gate bits, two
NAND2 and two NOR2. Trim A's last state is trim B's plus j0, so it is a multiplexer on trim B's decrementer.

Count flags in the load state
-----------------------------

In the load state the flop takes ``nz`` (count not zero) instead, so the window turns on at state 0. The
first version read ``nz`` from the latched codes. The window test at ss then lost whole windows (u = 14 and
a trim count of 15 gave no window at all):

- ``lt``, the buffered ``ld``, rose 0.45 to 0.85 ns into the load state and fell 0.6 to 1.1 ns after it,
  because its 2 um driver carried about 130 fF;
- the latches passed the new code late in the state, and a change such as 1110 to 1101 went through 1111,
  so ``nz`` dipped low just as the flop sampled it.

``nz`` now comes from the decrementers ahead of the latches, which settle when the logic changes its codes,
half a reference cycle before the load. The ``lt`` buffer is three times wider. The same window test then
gave every count exactly at ss and 125 C, both at 800 MHz and at 1 GHz, and at ff, -40 C and 1.89 V at
800 MHz, where the hold side is tightest. The window test is a scratch deck and is not kept; fine_dac times
the windows at tt, ss and ff.

Results
-------

================================  ==========  ==========  ==========
fine_dac (schematic)              tt          ss          ff
================================  ==========  ==========  ==========
windows missed                    0           0           0
worst window length error         60 ps       82 ps       69 ps
PWM window of 4 states            3.98        3.99        3.96
fine_carry carry_overshoot_lsb    0           0           0
fine_carry carry_step_lsb         1.016       1.020       1.018
================================  ==========  ==========  ==========

The window length is timed on the switch gates at half their swing, so the error holds the difference
between the rising and falling edges of the gate drivers. It is the same for every count.
