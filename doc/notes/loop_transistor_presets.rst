Presets and start of the transistor loop
========================================

The first transistor loop deck found its presets inside the loop's own ngspice session. The control script
stopped the transient at 75, 135, 195 and 255 ns, measured the DCO over the last divider cycle, altered the
preset sources and resumed, so the netlist was expanded once. Every trial then ran with the whole core (about
3550 transistors with the first fine DAC) at about 6 s per simulated nanosecond, and the presets alone took
25 minutes before the loop was closed.

The presets now come from short runs of the DCO alone (``dco_*`` decks in the loop bench's folder): the bias,
dco_core, the eight phase buffers with their PHY loads and the divider, with static codes. Two runs at F = 128
in bands 16 and 48 give the band by interpolation, and two runs in that band at F = 64 and 192 give the fine
word. The two runs of each pair go side by side. In the CI run at tt (schematic) bands 16 and 48 ran at 671.5 and
896.9 MHz, band 34 ran at 793.8 and 810.7 MHz at F = 64 and 192, so the fine LSB is 132 kHz and the presets
are band 34, F = 111.

The loop deck then starts from these presets and is closed at the first suitable reference edge after 125 ns. The TDC
is left out of the DCO runs because it loads the phase buffers' outputs and not the ring. The DCO runs use
the loop deck's time step, because the ring's frequency depends on it: the same band 16 run read
671.2 MHz at 25 ps and 681.3 MHz at 50 ps. That step was 25 ps in the first CI run and is 50 ps since
(``ci_run_time.rst``).

Scratch runs of these decks outside signoff must read signoff's ``.spiceinit`` (``SPICE_USERINIT_DIR``),
which selects ``ngbehavior=hsa`` for the kit. Without it the band 16 run read 683 MHz instead of 671 MHz.
