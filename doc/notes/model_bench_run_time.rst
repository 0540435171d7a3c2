Run time of the model bench's block runs
========================================

The first version of the model bench took the window charges from a transient of the fine DAC into the
starve diode, with the divider clocked at 800 MHz and the codes changed once a divider cycle. At tt it ran
5 minutes 50 seconds for 135 ns, and returned no charge, because every code change fell 1.2 ns before a
load and the bench dropped those cycles. The fine DAC holds some 2500 devices, and expanding the kit's
device models alone took 40 s of each run.

The bench now takes each cell's current from one operating point, with its own output split onto an
ammeter for every cell and every window's slave latch started on by a nodeset. It takes 50 s. The
window's charge per count is the cell's current for one DCO cycle, which holds because the windows are
registered on the divider's clock. The charge that a switching cell loses at each window is not measured.

The ring runs share two ngspice sessions for the same reason: a deck with the eight phase loads spends
19 s expanding its devices. The first frequency runs also showed the ring settling slowly, its period
rising 2 % over the first 20 cycles at tt with the DAC current steady. The frequency runs therefore measure
the last 8 of 22 cycles, and the kick run takes each kick's period from the clean cycles on either side of
it rather than from the cycles before the kicks.

The block runs then took 6.6 CPU-minutes at tt on a loaded machine.

At ff the bench runs over its budget. In the run at ff that wrote ``model/corners/ff.toml`` (``signoff sim signoff/plevane.toml model
--corner ff``) the block runs took 15.7 CPU-minutes, of which the two sessions of ring runs took 5.4 and
7.8, against 1.2 and 3.1 in the tt run for the same number of cycles and steps a cycle. The ff
corner runs at -40 C. We have not found why ngspice takes three to four times longer there.

The first law of each corner now comes from the bench's own runs, because at ff the law of tt missed 600
and 700 MHz by 13 % and the bench ran both bands a second time, some 5 CPU-minutes more. With the model's
3.5 minutes the ff run is still near 19 CPU-minutes, and tt and ss near 10.
