DC currents and the fine DAC's window flops
===========================================

The dco bench takes the DAC current of every band from DC runs, and the fine and phases benches choose
their codes from the same DC points. A DC point holds ``ld`` high, so every code latch is open, sets the
window counts to zero and reads the current that the DACs sink from the ring's starve diode through a 0 V
ammeter.

First attempt
-------------

The first DC deck held the whole of ``dco_core`` and swept the band code with ``dc`` over all 128 codes at
0 and 31 units (dco bench deck, tt, schematic). It took 26,060 Newton iterations and 285 s for 256 points,
and at 8 of them all four window flops came out on, which adds about 0.3 % to the current.

- The window flops hold their state in a latch at DC, and a DC solution may settle it either way. A
  nodeset only steers the first point of a sweep, and a fresh ``op`` with nodesets still turned the windows
  on at 2 of 24 points.
- The ring sits at its metastable point at DC, and every point of the sweep took some 40 iterations even
  without a code change.

Fix
---

- The DC deck replaces the ring by its own devices that carry current at ``istarve``: the starve diode, its
  decap and the enable pull-up, which is off. The starve gates draw no DC current, so the diode still
  carries exactly the DAC current.
- Every point is the operating point of a transient that stops at its first step. The flops' storage
  nodes are held off under ``.ic`` while that point is solved, and the bench checks that every window's
  on gate stands below its off gate at every point, or fails.
- The DC points are the codes 0, every single-bit code and 31, 63, 95 and 127, at 0 and 31 units. A fit of
  the binary DAC with a quadratic factor for its output conductance gives every band. On a full sweep at
  tt the fit of 12 codes missed no code by more than 0.016 %, and the bench fails when it misses one of its
  own points by more than 0.05 %.

The 24 points took 32 s in the dco bench at tt.
