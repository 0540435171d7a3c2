Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan. They
worked concrete cases through it and reported the faults they could show. A second reading of the plan added
cases C1 to C4. This table keeps each finding, its fix and the test or run that covers it. A finding whose
part is not built yet names the part it waits for, and its cell or row stands in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Tracking is bang-bang. With whole-LSB steps (4.4 to 6.3 ps a cycle at tt, N = 16) and σθ = 11 ps the
       loop gain is 0.36 a cycle, about 2.9 MHz with 6 to 11 dB of peaking.
     - serious
     - Two trim cells give 1/N-LSB steps. The integrator's fraction and the proportional ±p drive j, and p is
       set from the bang-bang gain measured in lock.
     - Trim cells built (``dco_fine_dac``) and driven by the logic (``fine_map``). Bandwidth and peaking rows
       wait for the model.
   * - R2
     - At N = 12 the band search aliases and locks at 1.2 GHz with lock asserted.
     - serious
     - The search runs at N = 16 for every N, the end band is checked at F = 0 or 255, and K is checked for the
       requested N.
     - Waits for the band search and gain trim in the logic, and for the logic bench.
   * - R3
     - th changed at the reference edge and m at the next wrap, so F = 103 to 104 gave one period 7 LSB too
       high.
     - serious
     - th, m and j (and the band) are latched together while the divider's ``fb`` is high, and the PWM windows
       start at the wrap.
     - ``fine_carry`` bench, row ``carry_overshoot`` of ``signoff/plevane.toml``. Covered: 0 LSB at tt, ss and ff.
   * - R4
     - The divider's count and the slot disagreed next to the lock point, so an edge in that window read a
       whole cycle stale.
     - serious
     - The lock point lies τs before p4's rise, half a cycle from the divider's clock. The TDC also captures
       ``s4`` and the decode takes the copy that is stable.
     - ``tdc_sweep`` bench at tt, rows ``tdc_monotonic`` and ``tdc_whole_cycle``. Covered: no backward step,
       skip or whole-cycle error over 512 edges.
   * - R5
     - The bias's own noise alone gives 14 to 22 ps of jitter at ss.
     - serious
     - nbias is low-passed at 10 to 20 kHz by a kit resistor and MIM capacitor, bypassed until ready.
     - ``bias_noise`` bench, row ``bias_filter_corner``. Covered: 14.0, 11.5 and 17.5 kHz at tt, ss and ff.
       The jitter row waits for the model.
   * - R6
     - A fine bench that settles every code on the ring takes about five CPU-hours and cannot resolve a
       tenth of an LSB.
     - serious
     - DNL and monotonicity come from the charge of the fine DAC per divider cycle, and the LSB from the ring at
       F = 0 and 255.
     - Waits for the ``fine`` bench.
   * - R7
     - A band hop after lock with a 1 MHz error in the step gave 440 to 1270 ps of excursion and loss of lock.
     - serious
     - Each hop runs the acquisition gear for 32 cycles, and each boundary's step is learned.
     - Waits for the band hop in the logic and the model's temperature ramp.
   * - R8
     - The planted fault "PWM gate one cycle long" moves DNL by 0.5 LSB only.
     - serious
     - Plant the comparison inverted or d2 dropped, which moves DNL by 1.5 LSB or more.
     - Waits for the ``fine`` bench and the fault entries.
   * - R9
     - The gain trim missed by -23 to +17 %, and three cycles of latency gave 1.47 dB of peaking.
     - serious
     - 4-bit mantissas, steps of ±64 LSB with 4 settling and 32 measuring cycles, and gains designed for one
       cycle plus W/N of latency.
     - The latency is built (``plevane_ctrl`` reads the TDC one cycle later and the DACs load at ``fb``). The
       trim waits for the logic and the model.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A band hop in lock changed the band at once while the fine word waited for the load, so the DCO ran
       9 MHz fast for about 10 ns and the strobes moved by about 100 ps.
     - serious
     - ``dco_band_dac`` latches b5..b0 on the same ``ld`` as the fine DAC.
     - Built in both DACs. ``band_dac`` bench, row ``band_latch``: the band current holds while ``ld`` is low
       and steps after the load, met at tt, ss and ff. The limit on the excursion during a hop waits for the
       band hop and the model's temperature ramp (pending ``band_hop_excursion``).
   * - C2
     - Lock asserted on a timer after the gear shift, while the tracking loop could not hold a frequency error
       that the acquisition gear had left.
     - serious
     - The gear shift loads the integrator with the mean of the applied fine value over the 16 cycles that
       qualified it. Lock is asserted once \|θ\| stays within one bin for 32 tracking cycles.
     - Gear shift built and tested in the logic's testbench. The lock time from the flag waits for lock
       detection and the model.
   * - C3
     - The rounding of m at N = 14 and 12 reverses or doubles the tracking step where the integrator sits on
       certain codes.
     - serious
     - Two trim cells and a fixed offset of 8 counts. j = 8 + N·frac + (N·k − 8m) ± p, and ±p never carries
       into F.
     - ``fine_map`` in the logic, tested for every k at each N. Bandwidth at these codes waits for the model
       (pending ``trim_boundary_bandwidth``).
   * - C4
     - No bench measures the trim cell that sets the tracking bandwidth, so half its charge would go unseen.
     - moderate
     - Measure the trim cell's charge for every j at each N and give it to the model.
     - ``fine_dac`` prints the trim cell's current (``i_lsb_ua``) and the charge of trim windows at j = 2,
       16 and 30. The sweep over j and its use in the model wait for the model (pending ``trim_charge_sweep``).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - finding
     - fix
     - covered by
   * - A fixed enable wait equal to the bias's settling flips the first search step at N = 14 when the bias is
       8 % low.
     - Wait for the bias's ready, then check that the target is reachable.
     - ``bias_bmult`` makes ready. The logic-bench case waits for the sequencer.
   * - cal_fail judged at F = 128 failed a target that F = 255 of band 63 reaches.
     - Check the end band at F = 0 or 255.
     - Waits for the band search.
   * - A change of nsel while running steps θ by whole cycles.
     - A write to nsel restarts the sequence.
     - Waits for the register block.
   * - τs from an inverter line spans 0.65 to 1.8 times T/16 over corners.
     - A half-size replica stage on the starve bias.
     - ``tdc_sweep`` prints τs/T.
   * - A slot is the difference of two buffered edges, and the split flop loaded p0 alone.
     - Budget 1.5 ps a slot from the ring and 1 ps a buffer, and equal flop and divider loads on every phase.
     - ``tdc`` holds the dummies. The phase spacing row waits for the ``phases`` bench.
   * - The duty budget left out the ring's own N/P mismatch.
     - A target σ of 3.5 ps.
     - Waits for the ``phases`` bench.
   * - At 200 kHz nominal the LSB passes 250 kHz above a corner factor of 1.25.
     - Centre the LSB at 175 kHz and hold the factor to 0.67 to 1.4.
     - Waits for the ``fine`` and ``dco`` benches.
   * - 63 steps of 10 MHz plus the fine range end near 1126 MHz.
     - Bands of 9 MHz, 450 to 1060 MHz at tt.
     - Waits for the ``dco`` bench.
   * - An 8-cycle window covers half a divider cycle at k = 4.
     - Measure one whole divider cycle.
     - Waits for the ``phases`` bench.
   * - A bang-bang loop is slew-limited above σθ, so a large probe gives a false bandwidth.
     - Probe with 0.3 ps of white reference noise.
     - Waits for the model.
   * - The CI budget summed to 196.5 CPU-minutes.
     - Recomputed as 190.
     - CI time reported with each landing.
   * - A τs fault moves only the lock point in bang-bang lock, so no model row would move.
     - Replaced by the bias-filter bypass fault.
     - Waits for the fault entries.
