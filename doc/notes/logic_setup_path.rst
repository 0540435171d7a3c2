Setup of the loop logic at the slow corner
==========================================

The first complete controller was synthesized with yosys (``synth`` and ``abc -D 20000 -liberty`` for
ss_100C_1v60) and timed with OpenSTA at 20 ns with a 5 % derate. The worst setup path, from ``q`` through
the decode, the filter and the fine map to ``j``, took 53.7 ns. Timed alone, the decode took 24.7 ns (its
slot search alone 13.9 ns) and the fine map 11.8 ns. With the loop of eight Hamming-distance comparisons
written out as logic, abc never collapsed the slot search to a function of eight inputs, and the products
by N and by the gain mantissa became array multipliers with ripple chains of ``maj3`` cells. The mapper
``&nf`` gave the same netlist for delay targets from 2 to 16 ns.

We changed the following, and no change adds a cycle of latency.

- The slot is looked up in a table of 256 entries that a constant function builds at elaboration from the
  same rule (2.4 ns).
- theta is formed as 32 c + r. r and its borrow come from the slot, and the three possible values of c from
  the state bits, chosen by the slot at the end (5.0 ns for the whole decode).
- The products by N in the fine map are shift-adds, and m and the trim correction come from a table of k
  and N.
- The acquisition product is a carry-save sum of partial products of the shifted gain. The five low bits
  of theta (known early) meet the integrator first and the five high bits join the last levels.
- The acquisition gear applies its word rounded to a whole LSB, so that only the thermometer and the PWM
  table follow the sum. The gear shift takes the mean of the applied words from registers.
- The word's source depends on the present state and registered counts only. Decisions taken from theta
  in the same cycle (loss of lock, the end band check) act one cycle later.
- theta is decoded at both ratios that can reach the ``nsel`` port, and selected afterwards.
- abc runs a delay-driven script (``map`` with buffering and sizing) from ``tb/timing.abc``.

``make -C tb timing`` now reports the figures given in the project's logic document.
