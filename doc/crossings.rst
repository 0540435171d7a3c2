Crossings
=========

The sign-off corners pair the slow process with 125 °C and the fast process with -40 °C, so that process and
temperature partly cancel. The specification's ranges also allow the other pairs, and the passives may sit at
either extreme at any process. ``make crossings`` runs each block's shortest bench on the schematic at six
more corners, defined in ``benches/crossings.toml``:

==============  =======  ======  ======  ===========
corner          process  VDD     temp    res and cap
==============  =======  ======  ======  ===========
ss_cold         ss       1.71 V  -40 °C  high
ff_hot          ff       1.71 V  125 °C  low
ss_rc_low       ss       1.71 V  125 °C  low
ff_rc_high      ff       1.89 V  -40 °C  high
tt_rc_high      tt       1.8 V   27 °C   high
tt_rc_low       tt       1.8 V   27 °C   low
==============  =======  ======  ======  ===========

The figures below come from one run of ``make crossings`` on the cells of this revision (schematic), except
where a later run is named.

Bias and DACs
-------------

===========  ========  =========  ==============  =========  ===========  =========  =========
corner       I_ref     ready      filter corner   I_band(0)  band step    band DNL   copy error
===========  ========  =========  ==============  =========  ===========  =========  =========
ss_cold      4.945 µA  1.345 µs   10.36-11.73     239.0 µA   6.756 µA     0.014      2.05 %
ff_hot       5.102 µA  1.009 µs   16.60-19.20     232.8 µA   6.573 µA     0.009      0.26 %
ss_rc_low    5.010 µA  1.179 µs   16.57-19.17     234.9 µA   6.619 µA     0.021      2.45 %
ff_rc_high   5.229 µA  0.996 µs   10.36-11.73     245.7 µA   6.960 µA     0.008      1.36 %
tt_rc_high   4.915 µA  1.226 µs   10.39-11.75     231.1 µA   6.539 µA     0.009      1.10 %
tt_rc_low    4.967 µA  1.031 µs   16.53-19.14     233.5 µA   6.608 µA     0.009      1.10 %
===========  ========  =========  ==============  =========  ===========  =========  =========

The filter corner is in kHz, for 3.5, 4.5 and 6 pF on nbias, and the band DNL in steps. The reference current
stays within 4.92 to 5.23 µA, inside the ±15 % that the plan asks of the bias, and ready comes within 1.35 µs.
Both now stand as rows of ``signoff/plevane.toml`` (``bias_current`` and ``bias_ready``) at -40 and 125 °C
and at 1.71 and 1.89 V on every sign-off corner. The band latch held its code while ``ld`` was low and took
the new code at the load at every crossing (``band_latch``), and the fine DAC's carry from F = 103 to 104
stepped by 1.015 to 1.020 LSB with no overshoot (``carry_overshoot`` 0 LSB).

Ring, divider and flops
-----------------------

===========  ===================  ==========  ============  =============  ==============
corner       f at 0.28/0.5/0.66   I at 800    duty          divider f_max  flop aperture
===========  ===================  ==========  ============  =============  ==============
ss_cold      477 / 724 / 856 MHz  0.590 mA    48.5 %        1.0 GHz        38 ps (rerun)
ff_hot       586 / 877 / 1023     0.438 mA    50.4 %        1.3 GHz        16.4 ps
ss_rc_low    513 / 761 / 875      0.552 mA    50.3 %        1.0 GHz        24 ps
ff_rc_high   588 / 922 / 1129     0.416 mA    49.9 %        1.6 GHz        14 ps
tt_rc_high   529 / 819 / 982      0.485 mA    49.7 %        1.3 GHz        16 ps
tt_rc_low    529 / 819 / 982      0.485 mA    49.7 %        1.3 GHz        16 ps
===========  ===================  ==========  ============  =============  ==============

The ring's frequencies are given at 0.28, 0.5 and 0.66 mA of ideal starve current, in that order. The divider
kept its sequence with no error at 800 MHz and N = 12, 14 and 16 at every crossing. f_max is the highest of
1.0, 1.3 and 1.6 GHz at which it still counts without error. The ``tdc`` bench read every bit of its
fourteen edges right at ss_cold, ss_rc_low, ff_rc_high, tt_rc_high and tt_rc_low, with τs of 103.0, 99.6,
64.8, 78.4 and 78.4 ps, and failed at ff_hot (below).

What failed and what was done
-----------------------------

- ``sa_flop`` at ss_cold stopped with "the vernier starts inside the window". The bench walks the data edge
  past the clock in 1 ps steps from a start that lay about 5 ps before the clock, and at ss -40 °C the clock
  and data buffers moved the start inside the flop's window. The walk now starts about 35 ps before the clock
  and runs 120 cycles. A rerun at ss_cold (``signoff sim benches/crossings.toml sa_flop --corner ss_cold``)
  gave 198.6 ps clock to q and a 38 ps window, and the same bench at tt gave 147.8 ps and 16 ps as before.
- ``tdc`` at ff_hot read six of its fourteen edges wrong, each 1/32 of a cycle before a falling edge of a
  phase. The bench's stand-in phases passed through a kit buffer before ``phase_buf``, whose rise and fall
  part at this corner. The ring itself runs at 50.4 % there (``ring`` above). The stand-ins now drive
  ``phase_buf`` directly at 50 % duty, and the bench prints the duty of p0
  (``doc/notes/tdc_bench_phase_duty.rst``). See the rerun below.
- ``ring`` at ff_rc_high did not finish within signoff's 30 minutes. Every operating point at this corner
  printed "Dynamic gmin stepping failed" before it converged, and the run at 100 steps a cycle was slow on
  a machine loaded with ten other simulations. A rerun with a longer time-out (a copy of
  ``benches/crossings.toml`` with ``patience = 10``) finished, and its figures stand in the table above.
  Nothing in the ring failed there. The ring bench is not part of CI.
- The divider's f_max at ss_cold and ss_rc_low is 1.0 GHz (it failed at 1.3 GHz). The DCO's top band at
  ss -40 °C reaches about 1.07 GHz, above that. The band search is binary from band 64, which draws about
  0.70 mA at F = 128 and runs near 880 MHz there (from the band DAC's current and the ring's law above). It
  finds band 64 too fast and moves down, so it does not take the DCO above 1.0 GHz while calibrating for
  800 MHz. A DCO set by override to its top bands at ss -40 °C may miscount.
- The ring's duty cycle at ss_cold is 48.5 %, 0.5 % inside the 48 % limit of the duty rows with no
  mismatch. The phases bench does not run at this crossing.

Reruns
------

- ``tdc`` at ff_hot with the stand-ins driving ``phase_buf`` directly (``signoff sim benches/crossings.toml
  tdc --corner ff_hot``): no error in fourteen edges, τs = 76.9 ps, p0 at 50.8 % duty. The same bench read no
  error at tt, ss and ff (τs 78.3, 99.4 and 64.8 ps).
- ``sa_flop`` at ss_cold with the longer walk: 198.6 ps clock to q, a 38 ps window and -99 mV of offset.
