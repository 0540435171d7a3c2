Start of a ring run in the dco bench's session
==============================================

The dco bench runs all its codes in one ngspice session, and each run solves its own operating point with
``fb`` held high before the ring is let go. Two things went wrong on the way there.

Windows off in the first divider cycle
--------------------------------------

At ff the first runs of the session read slow and settled over some 20 DCO cycles. Band 4 at F = 255
(schematic, ff, prototype session with only the stage supplies started) carried 293.6 uA in each of its
first 15 DCO cycles and 294.3 uA from the first load on, and the divider cycle from its third DCO cycle
read 0.21 % under the settled frequency, from its 17th 0.05 % under.

- Cause: with ``fb`` held high the window flops of the fine DAC come out of the operating point in either
  state. At ff all four came out off, so the PWM unit (14 of 16 cycles at F = 255) and the trims stayed off
  until the first load, and the divider's counter stood mid-count, so that load came 15 DCO cycles after
  the start (5 at tt). The starve node then took up the missing charge with its own pole.
- Fix: the counter's flops start in the last state under ``.ic`` (``benches/ring_start.py`` finds their
  slave and master nodes in ``div_mod68``), so the start is a load, and B-sources hold each window flop's
  master and slave as a load leaves them, on where its count is not 0, while the operating point is
  solved. With the counter alone at tt the windows ran from the first DCO cycle, and the pair at band 13
  read within 0.03 to 0.05 % of its settled frequency from the third cycle.
- With both, in the bench's run at ff (``signoff sim benches/long.toml dco --corner ff``), the DAC current
  repeats its divider-cycle pattern from the first DCO cycle at bands 4, 5, 23 and 24, and the divider
  cycles from the second and the third rise of p0 agree within 0.006 % (band 4 at F = 255: 610.374 and
  610.345 MHz). The bench measures from the third rise.

DC points in the ring session
-----------------------------

We tried to take the DC currents in the ring session as well, to save the DC deck's own netlist expansion.

- A DC sweep of the ring deck stopped at its third point ("timestep too small"), with the ring at its
  metastable point and floating storage nodes in the divider.
- Operating points of transients, as in the DC deck, took gmin stepping at 19 of 24 points, 298 CPU-seconds
  at tt against 78 for the DC deck, and at codes 31 and 63 the bias came out in its zero-current state
  (0.3 nA).
- So the bench keeps the DC deck. It runs before the session and costs 78 to 90 CPU-seconds at tt and ss.
