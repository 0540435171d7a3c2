Bias start-up, settling and ready timer
=======================================

The temperature-compensated ``bias_bmult`` first settled far slower than the plain beta multiplier, because
its output node is a shunt regulator of a few kOhm rather than ten diode-connected reference devices, and
because its core runs in weak inversion. The runs below are the ``bias`` testbench on the schematic with
``signoff sim``, 6 pF of gate on nbias unless noted. Each entry gives the figures that missed and the change
that followed.

Start-up kick reaching the output
---------------------------------

- Core at 1 uA a branch with L = 4, start-up pulling pg through 0.42/1 um until ng rose, timer charged from
  pg. At tt: ``i_ref_ua`` = 16.9, ``t_ready_us`` = 0.25, ``t_settle_us`` = 3.86. The kick held pg at 0.2 V
  for about 0.1 us, the timer charged on that current, nraw overshot to 1.6 V and the bypass opened on it.
  We held the timer at zero during the kick and weakened the pull-down to 0.42/4 um.
- Same at tt: 15.1 uA, 0.92 us, 3.85 us. ng, loaded by 6 pF of L = 4 gates, still rose so slowly that pg
  reached 0.40 V. The core went to 4 uA a branch with L = 2 and four PMOS units on pg, which gave 4.79 uA,
  1.50 us and 1.49 us at tt, with no overshoot but a slow approach.

Output impedance and bypass
---------------------------

- With the PMOS units at W = 2, L = 2 um the tt run gave ``t_ready_us`` = 1.41 and ``t_settle_us`` = 2.45.
  The output node (about 10 kOhm with the sense loop) and 27 pF had a time constant of 0.26 us, so the
  bypass opened about 8 mV short and the rest decayed through the 11 us filter. We moved the sense current
  into the shunt's gate node and raised the chain to 60 uA (1.19 us at tt), then dropped the series
  resistor of the chain and took the PTAT term from copies of the core current into R2.
- With the filter capacitor cut from 20 to 14 pF, tt gave 1.42 us and 1.14 us, and tt at -40 C gave 1.63 us
  for ready, over the 1.5 us target. A core of L = 1 started faster (0.54 us settling at tt) but raised the
  integrated nbias noise from ``bias_noise`` to 67.5 uV against 46.9 uV for the previous bias in the same
  testbench, so the core went back to L = 2 (45.7 uV).
- At ss_cold (crossing) the bypass pair measured 32 kOhm near 1 V in a DC run (NMOS 845 kOhm, PMOS 33 kOhm at
  ss, -40 C, 1.71 V), and ``t_settle_us`` was 1.49 against 1.70 us for ready. The PMOS became a
  ``pfet_01v8_lvt`` of 8/0.35 um, 1.7 kOhm at the same point, and ss_cold settled in 0.80 us.

Ready timer
-----------

- The timer charged from a PMOS unit on pg, so its current was PTAT over R. At the ff_rc_high crossing it
  gave ``t_ready_us`` = 1.62 while the bias settled in 0.58 us.
- A W = 1, L = 16 um device on nraw charging the timer through a PMOS mirror gave 1.49 us at ss against
  1.19 us at tt, and a stack of four reference devices discharging the capacitor from VDD gave 1.42 us at
  ss against 1.10 us at tt. The timer is now one reference device discharging 4.4 pF, so its current is the
  bias current, and it starts only after both start-up detectors have released. ss stays the slowest
  corner (1.40 us at 1.71 V), because its core starts last and its capacitors are high.

Latch through the sense device
------------------------------

- With a strong kick (pull-down 0.42/1 um, chain gate filtered by 20 kOhm) the ff_rc_high crossing gave
  ``i_ref_ua`` = 16.0 and ``t_ready_us`` = 0.37, and with 0.42/4 um and no filter it gave 12.8 uA and
  0.47 us. nraw sat at 1.3 to 1.4 V while the shunt's gate stayed at 0.6 V, because the sense device in
  strong inversion sank (by our estimate) 20 uA or more from that node. The sense loop had a second
  operating point. xm28 now caps the sense current near 2.3 times its own, and the run at ff_rc_high gives
  5.23 uA.

Present sequence
----------------

When en rises, xm16 charges nraw and the filter capacitor until nraw is about 0.2 V below its final value.
xm22 pulls pg down until ng reaches about 0.5 V, and during that time the chain is cut off by xm24. pg is
still about 0.2 V low when xm24 closes, so nraw overshoots to about 1.18 V at tt and comes back within
0.4 us. The timer starts when both detectors have released. Over the corners and
crossings of the note on the bias current over temperature the settling ends 0.12 to 0.32 us before ready.
