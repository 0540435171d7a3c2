Settling of the ring from the operating point
=============================================

Every ring run of the dco, fine and phases benches starts from its own operating point, with the codes
already in the latches and one ring node pair kicked. The ring then runs at once, but its frequency is
not yet settled.

What the runs showed
--------------------

- The first dco bench measured each code over one divider cycle from its third DCO cycle. At tt
  (schematic) the band table missed the direct run of band 15 at F = 0 by 0.31 % when that run was left
  out of the law.
- The fine bench at tt chose band 35 from two short anchors, which read 799.0 MHz at F = 128 over four DCO
  cycles from 16 ns. Its runs at F = 0 and 255 then put band 35 at 789.9 MHz, so the bench ran both ends
  again in band 36.
- We then ran the ring deck of the dco bench alone at band 41, F = 0 (tt, schematic) for 60 ns and saved
  the starve node, ``vbn`` and the supplies of the four stages (``vp`` below the P starve device and ``vn``
  above the N one). The table gives the error of each window against the mean of the last 16 periods.

=======================  =============  ====================  ======================
start of vp and vn       first period   first divider cycle   cycle from the ninth
=======================  =============  ====================  ======================
operating point (rails)  +1.87 %        +0.57 %               +0.15 %
their running means      -0.88 %        -0.25 %               -0.07 %
=======================  =============  ====================  ======================

- ``istarve`` and ``vbn`` ended within 0.1 mV of their operating point. The stage supplies did not: three
  of the four stages stand still at the operating point with ``vp`` at VDD and ``vn`` at ground, and in the
  running ring their means were 0.148 V below VDD and 0.162 V above ground.

Cause
-----

Once the ring runs, the stage supplies move to their running levels within a few cycles, and their charge
reaches ``istarve`` through the gate overlap of the wide P starve devices. With 28 pF on the node the
frequency then settles with its pole (5 to 14 ns). A start at the running means overshoots the other way,
because the supplies swing about their means within every cycle.

Fix
---

- Every ring run now starts ``vp`` and ``vn`` of each stage under ``.ic`` at 0.69 of their running shift.
  Both rows above decay alike, and the error of every window is linear in the start, so 0.69 cancels it.
  With that start band 41 read 0.06 % fast over its first divider cycle and 0.03 % from its third cycle
  (tt, schematic).
- The shift falls as the current rises. The runs below used the ring deck with the supplies saved, 28 ns
  from the operating point, means over the last 10 ns.

  ======  ================  ========  =======  =======
  corner  code              current   dp       dn
  ======  ================  ========  =======  =======
  tt      band 0, F 0       231 uA    0.203 V  0.190 V
  tt      band 41, F 0      499 uA    0.148 V  0.162 V
  tt      band 127, F 255   1141 uA   0.103 V  0.121 V
  ss      band 0, F 0       229 uA    0.183 V  0.179 V
  ss      band 41, F 0      494 uA    0.133 V  0.151 V
  ss      band 127, F 255   1109 uA   0.092 V  0.121 V
  ======  ================  ========  =======  =======

- Each bench learns the shift from its own runs. Every run measures the mean of its supplies over its
  window, and a later run takes a power law through the two runs nearest in current, or scales the
  nearest run by the law of tt (dp as I^-0.42, dn as I^-0.28) when no two runs lie 30 % apart. The first
  runs of a bench start from the law of tt.
- Runs wait 3 DCO cycles before their window. The first round of the dco bench, whose start may be off
  by a tenth at another corner, waits 6.
- Codes whose currents differ by more than 15 % cannot share a start, so they run in separate ngspice
  sessions.
