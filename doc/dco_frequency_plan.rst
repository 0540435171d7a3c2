DCO frequency plan
==================

This note sizes the band and fine DACs by hand, from the ring as it stood before its second pass. The DAC
currents are mirrored from the bias, and the fine cells from the band DAC's copy of its selected current, so
the plan rests on three numbers: how fast the ring runs for a given starve current, how far the bias moves,
and how much extraction slows the ring.

Ring
----

The ``ring`` bench drives the ring's ``istarve`` from an ideal sink and loads every phase like the loop
(schematic, ``signoff sim signoff/plevane.toml ring`` at each corner; ss_cold and ff_hot with ``--at``):

==========================  =========  =========  =========  ========
condition                   0.28 mA    0.5 mA     0.66 mA    e
==========================  =========  =========  =========  ========
tt, 27 °C, 1.8 V            513 MHz    809 MHz    991 MHz    0.73 to 0.79
ss, 125 °C, 1.71 V          493 MHz    763 MHz    915 MHz    0.65 to 0.75
ff, -40 °C, 1.89 V          561 MHz    899 MHz    1114 MHz   0.77 to 0.81
ss, -40 °C, 1.71 V          460 MHz    723 MHz    877 MHz    0.70 to 0.78
ff, 125 °C, 1.71 V          566 MHz    872 MHz    1054 MHz   0.68 to 0.75
==========================  =========  =========  =========  ========

f goes as I^e, with e taken from each pair of currents. At a fixed current the five conditions spread by
±10 %, so the ring's gain K = e·f/I spreads by about as much again as e does. ss at -40 °C is the slowest
point and ff at 125 °C and 1.71 V the fastest at low current. An extracted ring runs at 0.8 of its schematic
or less, and extraction lowers K by about 1.35 at 800 MHz.

Band DAC
--------

The band DAC gives I_band = I0 + b·Istep for b = 0 to 127. The bias is held within ±15 % over temperature
at every process, and we take that whole spread here.

- Bottom. Code 0 at F = 0 must sit below 600 MHz at the fastest point with the bias 15 % high. At ff,
  125 °C, 1.71 V, 600 MHz needs 0.303 mA, so I0 = 0.25 mA gives 0.288 mA and 577 MHz.
- Top. Band 127 at F = 255 must reach 1.0 GHz in the schematic at ss, -40 °C, 1.71 V with the bias 15 % low,
  and 1.2 GHz where the ring allows, so that an extracted ring still covers 800 MHz. Istep = 6 µA gives
  I_band = 1.012 mA and 1.093 mA with the fine DAC. With the bias 15 % low that is 0.929 mA, and the ring's
  law above gives 1.11 GHz (1.14 GHz at the ss corner). At 0.8 of that, an extracted ring still reaches
  890 MHz. 1.2 GHz at ss -40 °C would need 1.04 mA there, which the bias's low extreme leaves out of reach.
- Seven bits are enough. The relative step Istep/I_band is largest at the lowest band that meets 600 MHz,
  2.3 % at ff 125 °C with the bias high, 1.8 % at tt and 1.3 % at ss -40 °C with the bias low.

Fine DAC
--------

The fine DAC's 31 thermometer units and its PWM unit span a fine range r of 8 % of I_band. Because every
fine cell is mirrored from the band DAC's copy of I_band, r does not move with the ring's gain, the bias,
the process or extraction.

- LSB. With f ∝ I^e, the fine step is f·((1 + r)^e - 1)/255 in the band whose F = 128 lies at 800 MHz.
  For e from 0.65 to 0.81 that is 157 to 196 kHz, against the limit of 250 kHz and the 200 kHz that we
  design for.
- Overlap. Adjacent bands overlap by ((1 + r)/(1 + Istep/I_band))^e - 1. At the worst band above this
  gives 4.1 % at ff 125 °C (e = 0.75), 4.3 % at ss -40 °C (with e = 0.65) and 4.8 % at tt, against the
  limit of 3 % and the 3.6 % that we design for.
- Steps. A unit is 0.25 % of I_band and an LSB 1/3200 of it, 0.16 µA at 0.5 mA. Each trim cell is one LSB,
  on for a count of the N DCO cycles of a reference cycle, so the integrator's fraction moves in steps of
  1/N LSB. The proportional cell is a quarter LSB, so p moves in steps of 1/(4N) LSB, which holds the
  bang-bang loop's bandwidth within the row where whole trim counts could not.

Margins
-------

=======================  ===================================  ==========  =================
row                      hand calculation, worst point         limit       margin
=======================  ===================================  ==========  =================
dco_bottom               577 MHz, ff 125 °C, bias +15 %        600 MHz     4 %
dco_top                  1.11 GHz, ss -40 °C, bias -15 %       800 MHz     39 %, 11 % extracted
band_overlap             4.1 %, ff 125 °C, bias +15 %          3 %         37 %
fine_step                196 kHz, e = 0.81                     250 kHz     22 %
=======================  ===================================  ==========  =================

The bottom's margin is thin only where the bias sits at the edge of its window and the ring at its fastest.
A bias held to its design target of ±8 % gives 551 MHz there. The figures that sign off these rows come from
the ``dco`` and ``fine`` benches, which measure the cells as built; the datasheet gives them with their runs.
