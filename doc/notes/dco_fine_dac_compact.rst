Fine DAC device count
=====================

The first dco_fine_dac held about 1560 transistors, most of them in kit latches (``dlxbp_1`` for each
thermometer bit, ``dlxtp_1`` for m and j) and in the kit gates that retimed each window on the edges of s0.
In the closed-loop deck that made it the largest block, and ngspice's cost grows with the device count (its
netlist expansion with the square of it). The loop at tt ran at about 6 s per simulated nanosecond.

We rewrote the block by hand with 476 transistors:

- the code latches are transmission-gate latches on ld and its complement, each with a clocked feedback
  inverter (8 devices);
- each window is a single static comparator, s < k, built as the carry of s + ~k + 1 with its pull-up
  network the dual of its pull-down, followed by two inverters that drive the switch pair;
- the current cells and trim cells are unchanged.

The first hand latch held q with a weak keeper inverter (L = 1 um) and no clock on it. In fine_carry at tt
(schematic) F = 104 came out one whole unit short: the pass gate raised the latch node to 0.79 V during the
1.25 ns load and the keeper pulled it back, so th12 never loaded. The charge per divider cycle fell by 15 fC
and carry_step_lsb read -175. The clocked feedback inverter fixed it (carry_overshoot_lsb = 0,
carry_step_lsb = 0.77 in fine_carry at tt).

The comparators give up the retimed windows' precision. The window errors in fine_dac at tt (schematic) are
-50 ps to +220 ps for the PWM unit and up to 375 ps for a trim cell, against 10.5 ps before. A PWM window error
of 200 ps is 0.08 LSB of charge per divider cycle and a trim window error of 375 ps is 0.02 LSB, both well
inside the fine DNL limit of 1 LSB. The step across the carry F = 103 to 104 is 0.77 LSB because the PWM window
for m = 14 runs long. The divider's s4 bits change together on p4, so the comparators see no skewed inputs
apart from the flops' own spread.

At ss (fine_carry, schematic) the step across the carry shrinks to 0.25 LSB, a DNL of -0.75 LSB, because
the comparators are slower and the PWM window for m = 14 runs longer still. That is inside the fine DNL limit
of 1 LSB but leaves little margin, and the fine bench will judge it over all 256 codes. The window edges can
be retimed on s0 again, as the first design did, with hand-built latches in place of the kit cells.

At ss (fine_dac, schematic) the worst window error grows to 760 ps, and the bench's trim current reads
0.063 uA against 0.096 uA at tt, while the unit falls only from 0.866 to 0.808 uA. The bench takes the
one-cell current at a fixed time after the wrap, and we expect that the slow comparator has not yet turned
trim B off there at ss; the waveform was not inspected to confirm it.
