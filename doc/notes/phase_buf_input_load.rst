Phase buffer input stage and the ring's load
============================================

The buffer's first stage sees the ring's slow edges (165 to 210 ps, 20 to 80 %), so its threshold
mismatch becomes delay. We measured it in a characterisation deck of 40 buffers, each with a PHY
clkbuf_16 and 65 fF, driven from one ideal PWL source that repeats a ring node's waveform at 800 MHz
(tt, ``tt_mm``, seed 11). Sigma of the delay over the 40 buffers:

=================  ===========  ===========
first stage (N/P)  rising edge  falling edge
=================  ===========  ===========
2/7 um             2.22 ps      0.78 ps
6/21 um            0.87 ps      0.48 ps
8/28 um            0.69 ps      0.45 ps
8/20 um            0.69 ps      0.49 ps
=================  ===========  ===========

The rising edge, which the NMOS decides, is the worse one, and the PMOS width hardly matters to it.

The first try (8/28 um, with the ring inverters narrowed to 0.64 of the first sizing to keep the node
capacitance) ran at 718 MHz in a scratch run at tt and 0.5 mA with the real phase loads, against about
800 MHz, and the ring nodes' duty cycle fell to 46.6 %. The buffer loads the ring more than its gate
area suggests, because its output swings in about 90 ps while the ring edge is still passing, which
multiplies its gate-drain overlap. With the PMOS at 21 um the same ring ran at 787 MHz.

We kept the NMOS at 8 um for the spacing and cut the PMOS to 20 um. P/N of 2.5 puts the threshold
below VDD/2, and its skew of rise against fall delay (about 20 ps at tt) brings the ring's 48 %
duty cycle to 49.7 % at the buffer outputs. The rest of the lost frequency came back from the
starve ratios, as described in the note "Ring and phase buffers, second pass".
