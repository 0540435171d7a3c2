Supply noise against the jitter budget
======================================

The plan gives the ring's own devices 7 ps, the DAC branch, starve mirror and vbn diode 4.5 ps together,
and the filtered bias 1 ps, against a row of 15 ps at ss (stretch 11 ps). With the measured sources the
ring stays inside its share, and the supply side does not.

The figures below are the linear estimate of ``linear_jitter`` in ``model/plevane.py``, on the parameters
that the model bench wrote from its block runs on the schematic (``signoff sim signoff/plevane.toml model
--corner ss`` and ``--corner tt``), on the cells before the changes proposed here. Those runs wrote the
corner files of that revision. The figures come from the model, and they are estimates from simulated
sensitivities and device noise. The command is

    python3 doc/figures/model_plots.py RUN/spec/model/CORNER --label LABEL --proposal

which prints every line and draws ``doc/figures/model_proposal_CORNER.png``. The loop's detector gain is set
for the bandwidth named, with p = 63 and the logic's integral step for it.

Shares at ss, 1.0 MHz
---------------------

==============  ==============  ======================================================
group           ps rms          cause
==============  ==============  ======================================================
vbn diode       7.9 to 9.9      flicker of the 14 um2 diode, mirrored 13.7 times into
                                the N starve gates of all four stages at once
bias            6.5 to 6.6      channel noise of the weak-inversion core above the
                                filter's 11.5 kHz corner
ring            4.3 to 5.5      the ring's own devices
starve mirror   4.1 to 5.2      the P diode, its decap and the vbn mirror
band DAC        4.1 to 5.1      the current sources' flicker
fine DAC        1.1 to 1.7
sum             12.5 to 15.1    N = 16 to 12
==============  ==============  ======================================================

The sum misses 15 ps at N = 12 by 0.1 ps at 1.0 MHz, and by 1.2 to 4.3 ps at 0.7 MHz (16.2 to 19.3 ps). At
1.4 MHz it is 10.2 to 12.4 ps. The stretch of 11 ps is met only at N = 16 and 1.4 MHz. At tt the sources
are larger (the bias by 1.6 in rms), and the sum at 1.0 MHz is 18.0 to 20.9 ps.

In the bias at 400 kHz, xm7 (the core's NMOS diode, 4 uA in weak inversion) gives 41 % of the power at
istarve, the core's PMOS pair xm10 and xm9 31 %, and the core resistor xr1 13 %. Flicker is 8 to 20 % of
each. A single pole at 11.5 to 14 kHz leaves this noise falling only as 1/f in amplitude near the loop's
bandwidth, which the tracking loop passes.

Proposed changes
----------------

Two changes, each inside its own cell, with the effect at ss and 1.0 MHz:

- Bias filter corner divided by four, by a filter resistor four times as long (xr4 of ``bias_bmult``,
  l = 83.5 to 334 um of xhigh_po_0p35, 0.61 to 2.4 MOhm). The bias falls from 6.5 ps to 1.7 ps and the sum
  to 10.9 to 13.7 ps. The filter is bypassed until ready, so start-up is unchanged, but an error left on
  nbias at ready settles with 46 us in place of 11 us. The drop of xm6's leakage across xr4 grows four
  times, and the bias bench's corner row (10 to 20 kHz) would have to move with it. Four times the
  capacitance gives the same corner at four times the area.
- The vbn branch four times wider at four times its current: xmirror w = 50 to 200 um and xdioden w = 14
  to 56 um, both at their present lengths, so the N starve devices become 0.86 times the diode. The vbn
  diode falls from 7.9 to 9.9 ps to 4.0 to 5.0 ps, and the sum to 10.5 to 12.4 ps. The mirror's own share
  in the starve mirror group falls as well, which these figures leave out. The cost is 1.5 times the DAC
  current in the branch, about 0.8 mA and 1.4 mW at 800 MHz.

With both, the sum at ss is 8.4 to 10.7 ps at 1.0 MHz and 10.5 to 13.2 ps at 0.7 MHz, inside the row over
the whole bandwidth range and inside the stretch at 1.0 MHz. At tt it is 11.5 to 14.0 ps
at 1.0 MHz.

A low-pass between the vbn diode and the N starve gates would filter the diode's noise without the
current, but the N side would then follow the fine code only through that pole, and half of the DCO's gain
would arrive late. Neither the model nor the loop's design holds that pole, so we do not propose it
without a model of it.

What remains after both is the ring, the band DAC and the starve mirror, 4 to 5.5 ps each. The DAC's and
the mirror's share come from the flicker of devices whose area is set by the DAC's range.

The model itself locked with a loop near 5 MHz (see ``doc/model.rst``), where the jitter at ss was 8.1 to
9.9 ps before these changes. They matter once the tracking gear brings the loop into its row of 0.7 to
1.4 MHz.

Built
-----

Both changes were then built as proposed, in ``bias_bmult`` and ``dco_ring``. The model bench, run again
on the new cells at each corner (``PLEVANE_WRITE_CORNERS=1 signoff sim signoff/plevane.toml model --corner
C``), gives at 1.0 MHz (model):

==============  ==============  ==============  ==============
group           tt              ss              ff
==============  ==============  ==============  ==============
vbn diode       5.6 to 6.7      4.0 to 5.0      6.9 to 8.4
bias            2.7 to 2.8      1.7             4.0 to 4.1
ring            4.7 to 6.2      5.1 to 6.3      10.2 to 13.6
starve mirror   4.5 to 5.4      3.5 to 4.5      5.1 to 6.0
band DAC        5.5 to 6.6      4.1 to 5.1      6.6 to 7.9
fine DAC        1.5 to 2.1      1.1 to 1.7      1.6 to 2.3
sum             10.6 to 13.0    8.6 to 10.8     15.5 to 19.3
==============  ==============  ==============  ==============

At ss the sum is 8.6 to 10.8 ps against the 8.4 to 10.7 ps estimated above, and the bias and the vbn diode
came out as estimated. The bias is still 1.7 times its budget of 1 ps at ss. The ring's own share at ss
rose from 4.3 to 5.5 ps to 5.1 to 6.3 ps, which we have not explained. At tt the sum fell from 18.0 to
20.9 ps to 10.6 to 13.0 ps. At ff the ring's own devices now dominate. The block benches, the filter's
new corner and what the tracking gear made of this are in the notes *Bias filter corner moved to 2.5 to
5 kHz* and *Tracking bandwidth with the quieter bias and vbn branch*.
