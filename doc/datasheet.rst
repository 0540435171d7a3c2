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

The figures come from schematics. Those marked (CI) come from the CI run of commit eb2ee32 named in the
README, the others from ``signoff sim`` runs of the same revision, because ``signoff run`` skips a bench that
no row uses.

=============================  ==========================  ==================  ===================
figure                         tt                          ss / ff             run
=============================  ==========================  ==================  ===================
lock ratio at 800 MHz          11.8 ppm                    not run             ``loop`` (CI)
phase wander, last 1 µs        21.3 ps p-p                 not run             ``loop`` (CI)
supply power at 800 MHz        8.96 mW                     not run             ``loop`` (CI)
fine LSB near 800 MHz          114 kHz                     not run             ``loop`` DCO runs
bias reference current         4.995 µA                    5.071 / 4.938 µA    ``bias``
bias ready after enable        1.06 µs                     1.15 / 0.99 µs      ``bias``
nbias filter corner            14.0 kHz                    11.5 / 17.5 kHz     ``bias_noise`` (CI)
band DAC current at code 0     287 µA                      291 / 284 µA        ``band_dac`` (CI)
band DAC step                  5.70 µA                     5.75 / 5.65 µA      ``band_dac`` (CI)
fine DAC unit                  0.866 µA                    0.808 / 0.930 µA    ``fine_dac``
fine DAC trim cell             0.096 µA                    0.063 / 0.109 µA    ``fine_dac``
fine step across a carry       0.77 LSB                    0.25 / 1.07 LSB     ``fine_carry`` (CI)
ring at 0.28 / 0.5 / 0.66 mA   513 / 809 / 991 MHz         493 / 763 / 915,    ``ring``
                                                           561 / 899 / 1114
                                                           MHz
ring and buffer power          3.5 mW and 3.2 mW           3.1 and 2.8 /       ``ring``
                                                           4.1 and 3.9 mW
divider settling of s          332 ps                      438 / 264 ps        ``divider`` (CI)
divider power                  0.45 mW                     0.42 / 0.49 mW      ``divider`` (CI)
sense flop clock to q          148 ps                      200 / 116 ps        ``sa_flop``
sense flop aperture            16 ps                       24 / 14 ps          ``sa_flop``
split delay τs                 76.9 ps                     96.1 / 65.6 ps      ``tdc``
TDC sweep, one divider cycle   no backward step or skip    not run             ``tdc_sweep`` (CI)
=============================  ==========================  ==================  ===================

The fine DAC's trim current at ss is the bench's
reading at a fixed time after the wrap, where the slow comparator may not yet have switched; that was not
checked.

Figures not yet measured
------------------------

Band coverage and overlap, fine step and DNL over all codes, phase spacing and duty cycle, jitter, lock
time, bandwidth and peaking, and lock at the slow and fast corners are not measured yet. They stand in
``signoff/pending`` with the part each one waits for.
