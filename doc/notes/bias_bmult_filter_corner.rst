Bias filter corner moved to 2.5 to 5 kHz
========================================

The filter between the bias core and nbias set its corner at 10.4 to 19.2 kHz with 0.61 MOhm and 14 pF. The
model bench found the bias some ten times its share of the jitter budget (note *Supply noise against the
jitter budget*). Above the corner the core's channel noise falls only as 1/f in amplitude, and near the
loop's 1 MHz bandwidth it still reached the band DAC. We made the filter resistor (xr4 of ``bias_bmult``)
four times longer, l = 83.5 to 334 um of xhigh_po_0p35, about 2.4 MOhm, and kept the capacitance.

The row ``bias_filter_corner`` is the project's own check of the designed corner, so its window moved with
the design, from 10 to 20 kHz to 2.5 to 5 kHz. It keeps the ratio of two and sits on the new corners as the
old one did. No limit of the specification moved.

Figures from the schematic, ``signoff sim signoff/plevane.toml bias_noise --corner C``, with ``--at
temp=-40,125`` for the temperatures, three loads of 3.5, 4.5 and 6 pF each:

======  ===================  =====================  ====================
corner  filter corner        nbias noise, 10 kHz    nbias at 1 MHz
                             to 25 MHz, 4.5 pF
======  ===================  =====================  ====================
tt      3.23 to 3.70 kHz     14.4 uV                0.76 nV/rtHz
ss      2.60 to 2.94 kHz     12.9 uV                0.71 nV/rtHz
ff      4.12 to 4.77 kHz     16.7 uV                0.84 nV/rtHz
======  ===================  =====================  ====================

Over -40 and 125 C at the three corners the corner lies in 2.59 to 4.79 kHz, about 4 % inside each end of
the window. The six crossings of ``benches/crossings.toml`` (``signoff sim benches/crossings.toml
bias_noise --corner X``) gave 2.59 to 4.79 kHz as well, the low end with the passives high and the high
end with them low. At tt the noise on nbias fell from 45.7 to 14.4 uV and from 3.04 to 0.76 nV/rtHz at 1 MHz.

Two side effects were checked:

- The bypass still shorts the filter resistor until ready, so start-up is unchanged. The ``bias`` testbench
  (``signoff sim signoff/plevane.toml bias --corner C``, 6 pF, at -40 and 125 C and 1.71 and 1.89 V) gave
  a step of nbias of at most 0.20 mV when the bypass opens, and nbias within 1 mV of its value at
  4 us before ready at every point. The rows ``bias_current`` (4.87 to 5.22 uA) and ``bias_ready`` (0.82
  to 1.40 us) are met at tt, ss and ff. An error left at ready now settles with some 45 us rather than 11 us.
- The leakage into nbias drops across the longer resistor. An operating point of the ``bias_noise`` deck at
  125 C with its 4.5 pF load gave 0.23, 0.26 and 0.21 mV between the core's node and nbias at tt, ss and
  ff, about 0.1 % of the band DAC's current. The ``bias`` testbench's current at 125 C includes it.
