Band DAC range and fine plan
============================

The band DAC sinks I_band = I0 + b Istep from the ring's starve node, b = 0 to 127, with every bit steered
between ``iout`` and VDD. It also sinks ``icopy``, a sixteenth of I_band, through the same latched bits. The
fine DAC mirrors every cell from ``icopy``, so the fine range is a fixed share of I_band and the LSB in Hz
is e f times that share, where f goes as I^e. K, the bias, the process and extraction drop out.

Sizes
-----

The unit is ``nfet_01v8`` W = 1.28 um, L = 4 um, 1.28 reference devices. Code 0 holds 35 units and full
scale 162. A fine unit is 0.325/8 of ``icopy``, 0.254 % of I_band, and F = 255 adds 31.875 units, a fine
range of 8.1 %.

=====================  ==================  ==================  ==================
band_dac (schematic)   tt                  ss                  ff
=====================  ==================  ==================  ==================
code 0                 230.8 uA            228.5 uA            244.4 uA
step                   6.53 uA             6.44 uA             6.92 uA
full scale             1060 uA             1046 uA             1124 uA
DNL                    0.009 step          0.020 step          0.009 step
copy ratio error       1.1 %               2.5 %               1.4 %
=====================  ==================  ==================  ==================

These runs take nbias from ``bias_bmult`` as it stood, so the currents carry that block's own spread over the
corners.

Ring law
--------

We took the ring's frequency against an ideal sink at its starve node (``cells/dco_ring.sp`` as it stood
during this work, each phase loaded by ``phase_buf``, 62 fF and a ``clkbuf_16``, schematic, 20 ps steps). The
exponent e is the local slope of log f against log I.

==========================  =========  =========  ==========  =========  ===========
condition                   0.30 mA    0.56 mA    1.10 mA     e at 800   I at 800
==========================  =========  =========  ==========  =========  ===========
tt, 27 C, 1.8 V             567 MHz    897 MHz    1265 MHz    0.71       0.474 mA
ss, 125 C, 1.71 V           557 MHz    828 MHz    1056 MHz    0.54       0.525 mA
ff, -40 C, 1.89 V           616 MHz    991 MHz    1529 MHz    0.76       0.421 mA
ss, -40 C, 1.71 V           508 MHz    789 MHz    1084 MHz    0.59       0.573 mA
ff, 125 C, 1.71 V           638 MHz    959 MHz    1251 MHz    0.64       0.416 mA
==========================  =========  =========  ==========  =========  ===========

The ring flattens above about 0.8 mA at the slow corners, because ``istarve`` falls to 0.63 V at 1.1 mA and
ss, -40 C.

Range
-----

- Code 0 at F = 0 with the bias 15 % high: 265 uA, which gives 583 MHz at ff, 125 C and 1.71 V (the fastest
  low end) and 558 MHz at ff, -40 C and 1.89 V. The margin to 600 MHz is 2.8 %.
- Full scale at F = 255 with the bias 15 % low: 0.97 mA, which gives 1038 MHz at ss, -40 C and 1.71 V and
  1024 MHz at ss, 125 C. F1 asks for 1.0 GHz there, so the margin is 2.4 % at the worst.
- With the bias nominal, full scale gives 1282 MHz at tt and 1097 MHz at ss, -40 C. The ring reaches
  1.2 GHz at tt but not at the slow corners, where it flattens.

A first sizing with 40 units at code 0 and a unit of 1.2 reference devices met both ends with the ring of
an earlier revision. The present ring runs 6 % faster at the low end at ff and 125 C, which put code 0 at
617 MHz, and 4 % slower at the top at ss and -40 C. We moved to 35 units of 1.28 to widen the span.

LSB and overlap
---------------

LSB = e f x (unit share)/8 x I_band/I, and overlap = ((1 + range)/(1 + Istep/I_band))^e - 1, each at the
band that meets the frequency.

==========================  ===============  ===============  ================  ================
condition                   LSB at 600 MHz   LSB at 800 MHz   overlap at 600    overlap at 800
==========================  ===============  ===============  ================  ================
tt, 27 C, 1.8 V             142 kHz          174 kHz          4.5 %             4.6 %
ss, 125 C, 1.71 V           131 kHz          132 kHz          4.2 %             3.6 %
ff, -40 C, 1.89 V           145 kHz          185 kHz          4.4 %             4.8 %
ss, -40 C, 1.71 V           135 kHz          145 kHz          4.5 %             4.0 %
ff, 125 C, 1.71 V           134 kHz          157 kHz          4.0 %             4.1 %
==========================  ===============  ===============  ================  ================

The LSB stays at 185 kHz or less (26 % under 250 kHz) and the overlap at 3.6 % or more (20 % over 3 %).
The least overlap, 3.58 %, is at ss and 125 C near 800 MHz, where the ring's e falls to 0.54. These
figures come from the ring's law and the DAC benches, not from the dco and fine benches, which judge the
rows.

Overdrive
---------

- The band DAC's sources run at the reference device's overdrive, 0.44 V at tt and 0.36 V at ff and -40 C.
- A fine cell's overdrive grows with I_band. At the band that meets 600 MHz at ff and -40 C (about
  0.29 mA) it is 0.36 V, and at the top band at ss and -40 C it is 0.74 V. A DC run there with ``iout`` at
  0.6 V against 0.9 V lost 0.7 % of the band current and 1.8 % of the unit current.
- The PMOS copy mirror runs at about 0.25 V, below the 0.35 V of the other sources, so that its output
  keeps its headroom at the top band (``nfine`` at 1.4 V). It carries 8 % of the ring's current at most.
