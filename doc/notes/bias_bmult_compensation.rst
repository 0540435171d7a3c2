Bias compensation against the resistor corner
=============================================

The sizes of the compensated ``bias_bmult`` were found on scratch ngspice decks that include the kit's
corner files directly and take DC operating points at -40, 27 and 125 C for tt, ss and ff, with 1.71 or
1.89 V and the resistor and capacitor corners high or low. The reference device sat at 0.8 V of drain as in
the ``bias`` testbench. These are schematic figures, and the misses below are the worst deviation from
5 uA over the points of each sweep.

- A PTAT current (beta multiplier in weak inversion) through a series resistor into the shunt regulator,
  with no sense device, reached +-9.2 %. Temperature was flat within 2 %, but the resistor corner alone
  moved the current by about -4 % and +5 %. The chain current follows 1/R, and the shunt device's Vgs follows
  its logarithm, which no resistor ratio cancels. A fourfold larger shunt device (deeper in weak
  inversion) left the same figure (+-9.1 %). We added the sense device, whose current follows the
  reference device and not the resistors, and whose drop across a resistor rises with the resistor
  corner. That gave +-4 to 5 %.
- The narrow width of the shunt device (W = 0.47 to 0.55 um) sets how far its threshold moves over
  process. A fit that ended at W = 0.552 um gave +-5.6 %. Rounding its sizes, W to 0.55 um among them, gave
  +-7.2 %, and restoring only W and the device count brought it back to +-5.8 %, because 0.55 um is the
  edge of a model bin. The width is now 0.5 um, inside the bin, and the other sizes were fitted around it.
- The same rounding test on the sense device (W = 1.2 um, inside the bin from 1 to 3 um) showed that 4 %
  of its width moves the current by about 4 %. Its mismatch therefore counts in full, which is why the note on
  the bias current over temperature, process, supply and passives lists a mismatch run.
- Supply sensitivity of the core (DIBL of the weak-inversion pair) stayed at 1.1 to 1.7 % of the PTAT
  voltage from 1.71 to 1.89 V for L = 1, 2 and 4. It is the largest remaining term.

The final fit gives +-3.9 % on these DC points, and the ``bias`` testbench gives -4.3 % to +4.6 % over the
corners and crossings listed in the note on the bias current over temperature, process, supply and
passives.
