Plevane datasheet
=================

Plevane is an eight-phase all-digital PLL for SKY130. It multiplies a 50 MHz reference by 12, 14 or 16 to
600, 700 or 800 MHz and gives eight phases 45° apart. The DCO is a four-stage pseudo-differential ring
starved by a 6-bit band DAC and an 8-bit fine DAC. The fine DAC's upper five bits switch a thermometer of
unit cells, and its lower three bits set k, for which one more unit is on for the first round(kN/8) DCO
cycles of each reference cycle. Two trim cells of one LSB add j/N LSB on average and carry the tracking
loop's small steps.

This revision is the first closed loop. Every analog block is a schematic, the logic acts during the run
with its gains and presets set by overrides, and the band search, gain trim, loss of lock and register block
are not built yet.

Operating conditions
--------------------

==================  =======================================
supply              1.8 V ±5 %
temperature         -40 to 125 °C
reference           50 MHz CMOS clock
output              600, 700 or 800 MHz, eight phases
==================  =======================================

Analog core ports
-----------------

``plevane_core`` holds every analog block, the kit buffers between the logic and the DACs and the phase
loads. The logic (``plevane_ctrl``) runs on the buffered reference.

============  =========  ==============================================================
port          direction  function
============  =========  ==============================================================
refin         in         reference from the pad
ref           out        buffered reference, the logic's clock
ready         out        bias ready
q16..q0       out        TDC word (phases, split flop, s and s4)
band5..band0  in         band code
th30..th0     in         fine thermometer
m3..m0        in         PWM window length in states
j4..j0        in         trim word
nsel1..nsel0  in         ratio select (0: N = 12, 1: 14, 2: 16)
dco_en        in         ring enable
bias_en       in         bias enable
pad0..pad7    out        phases after the PHY's strobe drivers
============  =========  ==============================================================

Measured figures
----------------

The figures come from the CI run named in the README, on schematics. Block figures are at tt unless a
corner is named.

DATASHEET_TABLE

Figures not yet measured
------------------------

Band coverage and overlap, fine step and DNL over all codes, phase spacing and duty cycle, jitter, lock
time, bandwidth and peaking, and lock at the slow and fast corners are not measured yet. They stand in
``signoff/pending`` with the part each one waits for.
