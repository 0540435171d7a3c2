tdc device count
================

The closed-loop transient of the whole PLL spends much of its time in the TDC, which held 784 devices: 24
``sa_flop`` instances of 31 devices (nine phase flops, eight state flops and seven whole flops as phase
dummies) and two inverters for every dummy divider input. ngspice's cost grows with the device count, so
we cut the TDC to 343 devices (every ``sky130_fd_pr`` instance, also inside subcircuits) without changing
its ports or the load on the phases.

- ``sa_flop`` went from 31 to 23 devices (see ``sa_flop_device_count``). The nine phase flops remain
  sense-amplifier flops, because the reference edge can land anywhere near a phase edge.
- The eight state flops are now ``tdc_tspc``, an 11-device TSPC flop with an output inverter. The copy of
  the state that the decode reads is half a cycle from its own edges at the sampling instant, so it needs
  no resolution. Its internal nodes are dynamic for at most half a reference cycle.
- A dummy flop is now only the three gates that d drives in ``sa_flop`` (the complement inverter and one
  pair device with its drain and source at VSS).
- Each dummy divider input is one inverter of 1.68 um / 0.84 um, the same 2.5 um of gate as before.
- No kit standard cell is used. The reference clock buffer stays two transistor inverters, since a kit
  ``clkbuf`` would add devices without a benefit.

The lighter clock net made ck about 12 ps faster and tau_s grew from 76.5 ps to 88.3 ps (``tdc`` at tt).
Scaling the ck buffer from 32/16 um to 24/12 um brought it to 81.5 ps, and removing the trim load on
rep2 brought it to 76.9 ps.

All figures below come from the schematic at tt.

==================  ===========  ===========  ==========================
figure              before       after        run
==================  ===========  ===========  ==========================
devices in tdc      784          343          netlist count
clk_to_q_ps         158.2        148.0        ``sa_flop``
aperture_ps         14.0         16.0         ``sa_flop``
offset_mv           -104.5       -114.5       ``sa_flop``
d_cap_ff            3.25         3.25         ``sa_flop``
errors              0            0            ``tdc``
tau_s_ps            76.5         76.9         ``tdc``
==================  ===========  ===========  ==========================

The sampling window moved from 23 to 37 ps after ck to 14 to 30 ps after ck. The ``tdc`` bench and
``tdc_sweep`` assume a sampling point 30 ps after ck, and the shift of about 8 ps comes out of their
margin of half a bin position.

The full ``tdc_sweep`` at tt (schematic) took 39 minutes on a loaded machine, against 62 minutes before,
and read ``tdc_bad_steps`` = 0, ``tdc_whole_cycle_errors`` = 0 and τs/T = 0.0612.
