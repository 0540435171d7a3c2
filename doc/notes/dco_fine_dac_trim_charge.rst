Fine DAC switch charge per window
=================================

Every steered cell loses some charge at iout each time it turns on. In the dump state its tail node (the
switch sources, about 1 fF) sits at VDD less the dump switch's Vgs, and in the iout state it sits at iout. At
turn-on the tail falls to iout, and that charge is drawn by the source instead of from iout.

A trim cell carries only 0.10 uA, so its dump switch sits deep in weak inversion and its tail moves further
than a unit's. The fine_dac bench at tt (schematic) shows the loss:

- with j = 31, trim A is on throughout and B turns on once, and the charge is 3.71 fC against 3.91 fC from
  the cell current of 0.1008 uA, so B loses about 0.20 fC per window;
- the codes m = 15, j = 2 and m = 1, j = 30 each lose 0.40 fC against their currents, which fits 0.20 fC
  for each trim window and almost nothing for the PWM unit.

0.20 fC is 1.6 times what one state of a trim cell delivers, or 0.1 LSB of charge per divider cycle. The loss
is fixed for each trim cell whose window is not empty, so the fine DNL (taken with the trim off) does not see
it. The trim's first two steps (j = 1 and 2) are lost, and the trim reaches 2 LSB less 0.2 LSB at the top.
We have not fixed it. A lower gate drive that keeps both switches saturated would hold the tail still, but it
needs its own rail for the switch drivers.
