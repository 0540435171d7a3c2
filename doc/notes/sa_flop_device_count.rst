sa_flop device count
====================

We reduced ``sa_flop`` from 31 to 23 devices to make the TDC cheaper to simulate. The precharge devices
of xp and xn were removed, because both nodes precharge to VDD - Vt through xnl and xnr. The output latch
now drives q from on and from op through one inverter and holds it with a weak keeper, where it had two
inverters and a cross-coupled pair.

The first version grounded xp and xn through tails clocked by ck alone, which saved the two inverters of
the delayed clock. In the ``sa_flop`` bench at tt it stopped with "the vernier starts inside the window",
because the tails cut the pair off as soon as ck rose and the sampling point moved to the clock edge,
ahead of the vernier's first sample at -5 ps. The tails now take their gate from ck and their source from
ckb, a local inverter with a slow 0.6/0.3 um NMOS, so they conduct only once ckb has fallen. This gave a
window from 13.8 ps to 29.8 ps after ck, a clock to q of 148 ps and an input capacitance of 3.25 fF at tt,
against 23.2 ps to 37.2 ps, 158 ps and 3.25 fF for the 31-device flop.
