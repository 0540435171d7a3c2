Band DAC switch width
=====================

The first seven-bit band DAC gave every bit the same steering pair, W = 6 um, sized for bit 6. The earlier
six-bit design had done the same, so that every latch driver saw the same load and every bit moved its
current at the same moment.

band_dac at ss (schematic) then failed band_latch: latch_ok = 0. The latch held the code while ld was low,
but the load of 63 to 64 added 2.93 uA against a step of 5.98 uA, and the bench asks for one step within
half a step. The code sweep of the same run gave a DNL of 0.59 step, all of it at the major carry.

A DC run of the DAC alone at ss and 125 C, with the ring's diode as the load, showed why. Bit 6 carries
384 uA through its output switch, which at ss and 125 C dropped 0.31 V, so its source sat at 0.60 V
against a saturation voltage of 0.47 V. Bit 0 sat at 0.93 V. Bit 6 ran 1 % short of the sum of the lower
bits.

Each switch's width now follows its bit's current, 0.5 um a unit, from 32 um for bit 6 down to 0.5 um for
bit 0, so every bit's source sits at the same voltage, 0.12 V below ``iout`` at ss and 125 C. The latch of
each bit is scaled with its switches (by 5.3, 2.7 and 1.4 for bits 6, 5 and 4), which keeps the moment at
which each bit moves its current the same, and the ``ld`` buffer is twice as wide for the larger write
gates. The same DC run then gave a step of 6.67 uA at the major carry against 6.6 uA on average.

============  =========  =========  =========
band_dac      tt         ss         ff
============  =========  =========  =========
DNL before    0.26       0.59       0.18
DNL after     0.009      0.020      0.009
latch_ok      1          1          1
============  =========  =========  =========

The glitch of a band hop was not measured again after this change. The earlier six-bit design measured
it in a scratch testbench that was not kept.
