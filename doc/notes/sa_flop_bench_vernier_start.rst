Start of the sa_flop bench's vernier
====================================

The ``sa_flop`` bench finds the flop's window by walking the data edge past the clock in 1 ps steps. At the
crossing ss_cold (ss, -40 °C, 1.71 V, schematic) it stopped with "the vernier starts inside the window": the
first sample, about 5 ps before the clock at tt, already lay inside the window, because the data and clock
buffers slow by different amounts there.

The walk now starts 30 ps earlier and runs 120 cycles instead of 90. At ss_cold the bench gave 198.6 ps
clock to q and a 38 ps window, and at tt 147.8 ps and 16 ps, as before the change.
