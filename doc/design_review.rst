Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan. They
worked concrete cases through it and reported the faults they could show. A second reading of the plan added
cases C1 to C4, and a review of the first closed loop added F1 to F19 and a list of minor cases. This table
keeps each finding, its fix and the test or run that covers it. A finding whose part is not built or not met
yet says so, and its row or item stands in ``signoff/pending``.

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
     - Trim cells and a quarter-LSB proportional cell built (``dco_fine_dac``) and driven by the logic. The
       model bench prints bandwidth and peaking from demodulated tones. Not met after three recorded
       attempts: with the measured bias and vbn noise the tracking gear holds lock only at p of 35 to 40
       on the quieter bias filter and vbn branch, and the loop sits near 5 MHz (see F17).
   * - R2
     - At N = 12 the band search aliases and locks at 1.2 GHz with lock asserted.
     - serious
     - The search runs at N = 16 for every N, the end band is checked at F = 0 or 255, and K is checked for the
       requested N.
     - Built in ``plevane_ctrl``. The logic bench locks at N = 12, 14 and 16 at tt, ss and ff from reset, and
       the cases with the band table scaled by 1.25 and 1.33 at N = 12 lock in the right band.
   * - R3
     - th changed at the reference edge and m at the next wrap, so F = 103 to 104 gave one period 7 LSB too
       high.
     - serious
     - th, m and j (and the band) are latched together while the divider's ``fb`` is high, and the PWM windows
       start at the wrap.
     - ``fine_carry`` bench, row ``carry_overshoot``: 0 LSB at tt, ss, ff and the six crossings
       (``doc/crossings.rst``). The model bench prints the jitter with the lock code on a carry.
   * - R4
     - The divider's count and the slot disagreed next to the lock point, so an edge in that window read a
       whole cycle stale.
     - serious
     - The lock point lies τs before p4's rise, half a cycle from the divider's clock. The TDC also captures
       ``s4`` and the decode takes the copy that is stable.
     - ``tdc_sweep`` bench, rows ``tdc_monotonic`` and ``tdc_whole_cycle`` at tt in CI, and runs at ss and ff
       recorded in ``doc/tdc_sweep.rst``: no backward step, skip or whole-cycle error over 512 edges.
   * - R5
     - The bias's own noise alone gives 14 to 22 ps of jitter at ss.
     - serious
     - nbias is low-passed by a kit resistor and MIM capacitor, bypassed until ready. The corner was
       10 to 20 kHz and is now 2.5 to 5 kHz, with a filter resistor four times longer.
     - ``bias_noise`` bench, row ``bias_filter_corner`` at every corner and crossing (2.59 to 4.79 kHz). The
       model's jitter row at ss is met (6.1 to 7.7 ps), and the planted bypass fault leaves the model
       unable to lock at ss. The bias's share in a 1 MHz loop fell from 6.5 to 1.7 ps at ss
       (``doc/notes/model_supply_noise_budget.rst``).
   * - R6
     - A fine bench that settles every code on the ring takes about five CPU-hours and cannot resolve a
       tenth of an LSB.
     - serious
     - DNL and monotonicity come from the charge of the fine DAC per divider cycle, and the LSB from the ring at
       F = 0 and 255.
     - The ``fine`` bench is built this way (``doc/dco_benches.rst``). It runs outside CI, because a sample
       takes 17 to 55 CPU-minutes against the 3 budgeted.
   * - R7
     - A band hop after lock with a 1 MHz error in the step gave 440 to 1270 ps of excursion and loss of lock.
     - serious
     - Each hop runs the acquisition gear for 32 cycles, and each boundary's step is learned.
     - Built in ``plevane_ctrl``. The logic bench's temperature ramps from 125 to -40 °C hop four bands at
       each corner with no loss of lock, and its largest excursion of p0 is the row ``band_hop_excursion``.
   * - R8
     - The planted fault "PWM gate one cycle long" moves DNL by 0.5 LSB only.
     - serious
     - Plant the comparison inverted or d2 dropped, which moves DNL by 1.5 LSB or more.
     - ``tests/faults/pwm_compare_inverted.patch`` swaps the PWM unit's switch gates. Its fault entry waits for
       the ``fine`` bench in CI (``doc/notes/dco_fine_dac_pwm_fault.rst`` has its effect on ``fine_dac``).
   * - R9
     - The gain trim missed by -23 to +17 %, and three cycles of latency gave 1.47 dB of peaking.
     - serious
     - 4-bit mantissas, steps of ±64 LSB with 4 settling and 32 measuring cycles, and gains designed for one
       cycle plus W/N of latency.
     - Built. The logic bench's cases with a loop gain outside half to twice end in cal_fail, and the
       model locks from reset at every corner and ratio within 7.5 to 8.8 µs.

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
     - ``dco_band_dac`` latches its band bits (b6..b0) on the same ``ld`` as the fine DAC.
     - Built in both DACs. ``band_dac`` bench, row ``band_latch``: the band current holds while ``ld`` is low
       and steps after the load, met at tt, ss, ff and the six crossings. The logic bench's temperature ramp
       prints the largest excursion of p0 during hops, row ``band_hop_excursion`` (at most 62 ps).
   * - C2
     - Lock asserted on a timer after the gear shift, while the tracking loop could not hold a frequency error
       that the acquisition gear had left.
     - serious
     - The gear shift loads the integrator with the mean of the applied fine value over the 16 cycles that
       qualified it. Lock is asserted once \|θ\| stays within one bin for 32 tracking cycles.
     - Built. The model's lock time counts to the lock flag (row ``lock_time``), and the logic bench checks
       that lock never drops through a gear change or a hop.
   * - C3
     - The rounding of m at N = 14 and 12 reverses or doubles the tracking step where the integrator sits on
       certain codes.
     - serious
     - Two trim cells and a fixed offset of 8 counts. j = 8 + N·frac + (N·k − 8m) ± p, and ±p never carries
       into F.
     - ``fine_map`` in the logic, tested for every k at each N. The model bench prints the bandwidth and
       peaking with the lock code at F = 137 at N = 12 and 14 (``bw_boundary_n12_mhz`` and the N = 14 figure).
       Like every bandwidth of this revision they lie near 5 MHz (F17).
   * - C4
     - No bench measures the trim cell that sets the tracking bandwidth, so half its charge would go unseen.
     - moderate
     - Measure the trim cell's charge for every j at each N and give it to the model.
     - The model bench measures each cell's current and takes the trim charge per count from it
       (``trim_charge_lsb``, 0.925 to 1.005 LSB at the three corners), and the model uses it. The ``fine``
       bench times every trim window used at N = 12, 14 and 16.

Cases from the review of the first loop
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Full scale at ss reached about 932 MHz, so an extracted ring would miss 800 MHz.
     - serious
     - A seven-bit band DAC of 231 µA plus 6.5 µA a code at tt (``doc/dco_frequency_plan.rst``), 1.06 mA at full
       scale.
     - ``dco`` bench, row ``dco_top``: 1268, 1038 and 1626 MHz at tt, ss and ff (outside CI,
       ``doc/dco_benches.rst``). The ring reaches 1.07 GHz at 1.1 mA at ss -40 °C
       (``doc/notes/ring_second_pass.rst``), so 1.2 GHz there is out of the ring's reach.
   * - F2
     - The beta multiplier's current moved from 2.96 to 6.94 µA between the crossings.
     - serious
     - ``bias_bmult`` is a shunt-regulated PTAT core held within ±15 %.
     - Rows ``bias_current`` and ``bias_ready`` at -40 and 125 °C and 1.71 and 1.89 V on every corner:
       4.87 to 5.23 µA and ready within 1.40 µs. The six crossings are in ``doc/crossings.rst``.
   * - F3
     - Band overlap fell to 2.6 % at ss with a fine unit fixed in µA.
     - serious
     - Seven band bits and fine cells mirrored from the band DAC's copy of its current.
     - ``dco`` bench, row ``band_overlap``: 4.22, 3.19 and 3.29 % at tt, ss and ff. The ss figure
       clears the limit by 0.19 points, short of the 3.6 % designed for.
   * - F4
     - phase_buf's first NMOS set the phase spacing, 8.69 ps in one sample against 10 ps.
     - serious
     - A first stage of 8/20 µm with the ring rebalanced for its load (``doc/notes/ring_second_pass.rst``).
     - ``phases`` bench under mismatch: 3.48 ps at worst over five samples at tt, 3.16 ps over two
       at ss and 4.27 ps over five at ff. It runs outside CI (F13).
   * - F5
     - Flicker of the vbn diode and of short N starve devices.
     - serious
     - The vbn diode is 56/1 µm at twice the starve diode's current and the N starve devices 48/1 µm, and
       the model takes the vbn diode's .noise.
     - The model's jitter row at ss is met (6.1 to 7.7 ps). The wider vbn branch cut the diode's share in a
       1 MHz loop at ss from 7.9 to 9.9 ps to 4.0 to 5.0 ps (``doc/notes/model_supply_noise_budget.rst``).
   * - F6
     - Comparator windows ran long at ss, and the carry F = 103 to 104 stepped 0.25 LSB.
     - serious
     - Every window is a flop clocked by the divider's ``k4``.
     - ``fine_carry`` steps 1.015 to 1.020 LSB at every corner and crossing. The ``fine`` bench times every m
       and j used at N = 12, 14 and 16, outside CI, with every window within 67 ps of its
       count at tt (``doc/dco_benches.rst``).
   * - F7
     - Arrays written with m and no mult drew one mismatch sample.
     - serious
     - mult = m on every array.
     - ``tests/test_cells.py`` reads every cell.
   * - F8
     - The logic missed setup at ss_100C_1v60 by 10 to 30 ns.
     - serious
     - A table lookup of the slot, theta as 32 c + r, shift-add products, a carry-save acquisition product and
       the tracking words of both signs formed ahead and chosen by theta's sign, with no added latency
       (``doc/notes/logic_setup_path.rst``).
     - ``make -C tb timing`` (yosys and OpenSTA, ss_100C_1v60, 5 % derate, 20 ns): 5.02 ns of slack from q,
       4.95 ns on every path.
   * - F9
     - Acquisition could swing for thousands of cycles with no flag.
     - serious
     - A time-out of 200 cycles that sets cal_fail.
     - The logic bench's band-gap case ends in cal_fail with lock never asserted (``calfail_flagged``).
   * - F10
     - Every hop cleared lock for 64 cycles.
     - serious
     - Lock is cleared only by loss of lock, a restart or cal_fail, and a hop loads the integrator with the
       learned step.
     - The logic bench's temperature ramps at tt, ss and ff hop four bands each with lock held.
   * - F11
     - Reserved ratios were mapped, and the first words after a ratio change carried the old modulus.
     - serious
     - The sequencer alone drives the ratio and discards two words after a change. A bad write is refused
       with PSLVERR and a sticky flag.
     - The logic bench's refused writes and its nsel write while locked.
   * - F12
     - The one-sided gain trim measured the search's residue.
     - serious
     - A two-sided trim, K from the difference of the two slopes, mantissas normalised to 8..15.
     - The logic bench's cases with the band table scaled and with the loop gain outside half to twice. A
       rounding of the gain quotient that wrapped to zero was found by the model bench and fixed
       (``doc/notes/model_gain_rounding.rst``), and the logic bench keeps the case ``gain_rounding_n12``.
   * - F13
     - The transistor loop at tt took 56 minutes, and the planned benches built by brute force would need
       some 3,500 CPU-minutes.
     - serious
     - The two-run form of the loop, a budget for each bench, and the whole loop as a make target.
     - Partly met. The ``loop`` bench is the two-run form in CI at every corner (``doc/loop.rst``). At tt
       it took 23.5 minutes of wall time and 33 CPU-minutes, and at ss 21.6 and 31.5. At ff it exceeds its 30
       minutes (``doc/notes/loop_ff_run_time.rst``). The TDC's dummy inputs, inverters with bare outputs,
       tripled the Newton iterations of every ff deck that holds the phase loads. They are now gate
       capacitors of the same charge (row ``dummy_charge``, ``doc/notes/tdc_dummy_outputs.rst``), which
       brought the presets at ff from 20 to 6 minutes and the ``dco`` bench at ff from 46 to 24
       CPU-minutes, but the settling and transistor runs, which hold the real TDC, still take about four
       times tt's CPU a simulated nanosecond at ff. The whole loop at tt runs from ``make loop`` outside CI
       (``doc/loop_tt.rst``). The ``dco``, ``fine`` and ``phases`` benches run at three to seven times
       their budgets and stay outside CI (``doc/notes/bench_run_time.rst``, ``doc/dco_benches.rst``).
   * - F14
     - carry_overshoot read 0 when the step never reached the DAC, bad_steps read 0 for a stuck TDC, and the
       TDC rows' reason named runs that were not made.
     - serious
     - No figure from a missing input, steps that must add up, true reasons.
     - ``fine_carry`` prints nothing unless both steps of the carry are 1 ± 0.5 LSB. ``bad_steps`` requires the
       signed steps to add up to one turn (``tests/test_tdc_sweep.py``). The ss and ff sweeps are run and
       recorded (``doc/tdc_sweep.rst``).
   * - F15
     - A transistor step run in tracking cannot show model agreement.
     - serious
     - The transistor run starts in the acquisition gear, and the model takes its frequency at the presets
       from a run at the same step.
     - The ``loop`` bench's transistor run starts in lock in the acquisition gear, whose Kp is set from the
       measured fine LSB to take back about two thirds of the +T/4 step in the run. The model runs from the
       same codes, gains and phase, with the frequency of the run's last divider cycle before the first
       acquisition code and the fine LSB of the preset runs, both at 50 points a cycle. Row
       ``model_agreement``: 4.30 % at tt and 7.40 % at ss. At ff the bench runs into its 30 minutes in CI,
       and a run outside CI gave 6.76 % (``doc/loop.rst``).
   * - F16
     - A white reference probe could not resolve bandwidth or peaking.
     - serious
     - Reference tones, demodulated from the output phase.
     - The model bench's eleven tones of 1.5 ps from 0.1 to 7 MHz (``doc/model.rst``). Each tone's gain still
       scatters by about 0.3 dB.
   * - F17
     - Whole trim counts of p could not hold the bandwidth.
     - serious
     - A quarter-LSB proportional cell and p in steps of 1/(4N) LSB.
     - Built in ``dco_fine_dac`` and the logic. The bandwidth row is not met after three recorded attempts,
       the last with the bias filter and vbn branch rebuilt for lower noise
       (``doc/notes/model_tracking_bandwidth_quiet_supply.rst``). No start value of p gives 0.7 to 1.4 MHz
       at tt and ss together, so p starts at 35 to 40 and the loop sits near 5 MHz. The peaking row is met
       at tt and ss on the model bench's seed and missed at ff (1.62 dB at N = 12, and up to 2.77 dB on
       other seeds). Both rows stand in ``signoff/pending``.
   * - F18
     - A fine unit fixed in µA failed band overlap after extraction.
     - serious
     - Every fine cell is mirrored from the band DAC's copy of its selected current, 0.254 % of it a unit.
     - ``doc/notes/dco_fine_dac_copy_mirror.rst`` (0.236 to 0.252 % over the band codes), and the ``dco`` and
       ``fine`` benches. The extracted layout comes later.
   * - F19
     - Lock at the acquisition time-out could come at 10.5 µs.
     - serious
     - The integrator starts at the trim's code, the time-out is 200 cycles, and the model's lock time counts
       from the bias's start-up.
     - Row ``lock_time``: 7.5 to 8.8 µs in the model at every corner and ratio.

Cases from the review of calibration, model and corners
-------------------------------------------------------

Figures below come from CI's run of b999e16 (``.ci/run`` on a clean clone, schematic) unless named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F20
     - The dco, fine and phases rows were judged by no CI run.
     - serious
     - dco with DC-ranked overlap pairs run directly, fine ends over one divider cycle, phases at 100 steps
       a cycle, all in ``signoff/plevane.toml``.
     - CI's run judged dco_bottom, dco_top, band_overlap, fine_step, fine_monotonic, fine_dnl,
       phase_spacing, duty_low and duty_high at tt, ss and ff with the locked samples, all met. dco and
       fine still run over their CPU budgets (``doc/notes/bench_run_time.rst``).
   * - F21
     - The ff loop was stiff at bare nodes of the TDC.
     - serious
     - An estimated wire on every net (``tests/test_cells.py``), the flop's complement inverter resized and
       its precharge devices at 1 µm.
     - ``doc/notes/cells_wire_estimates.rst``. The loop at ff took 25.7 minutes alone with ``signoff sim``
       and met every row, but ran into its 30 minutes in CI beside the other benches, so its rows stand
       in ``signoff/pending``. Partly closed.
   * - F29
     - dco printed band_overlap from the table when its deciding codes were not run.
     - serious
     - A deciding code that was not run fails the bench, and the agreement check starts from no value.
     - ``tests/test_dco_bench.py``; CI's dco runs at tt, ss and ff. The bias-filter fault's aim is not
       changed yet.
   * - E4
     - The CI budget did not add up and faults ran on long benches.
     - serious
     - PHY loads as gate equivalents (row ``phy_charge``), the PWM fault on a short bench.
     - CI took 55 minutes and 354 CPU-minutes, over the 330 budget. Not closed.
   * - E6
     - f_bottom and f_top came from the table.
     - serious
     - Both ends run directly.
     - The dco bench runs band 0 at F = 0 and the top band at F = 255 (``doc/dco_benches.rst``).
   * - F22
     - The TDC read 6 of 14 edges wrong at ss -40 °C with p0 at 50.36 % duty, and the bench's stand-in
       phases do not have the ring's duty, which decides the result.
     - serious
     - Stand-in phases with the ring's duty and edges at each corner, the TDC and its sweep at ss -40 °C as
       own rows, and the flop's sampling of a falling phase widened before the duty moves.
     - Open. Not built yet.
   * - F23
     - The duty cycle at ss -40 °C sat 1.1 to 1.7 points low, 0.3 points from the row.
     - serious
     - phases at ss -40 °C with five samples as an own row, and phase_buf's first stage set for that case.
     - The own row ``duty_low_cold`` (``phases`` at ss -40 °C, five samples) is built and met with 48.20 %
       (``doc/dco_benches.rst``). phase_buf is not changed yet, so the margin is still 0.2 points.
   * - F24
     - The tracking gear's bandwidth follows the phase noise, because the TDC's centre bins are a sign
       detector, and the RTL floors p.
     - serious
     - A detector whose gain does not depend on the noise, chosen on the model over four seeds.
     - Open. The rows ``bandwidth`` and ``peaking`` stand in ``signoff/pending``.
   * - F25
     - Peaking is judged on one seed with tones too small to resolve it.
     - serious
     - Larger tones, the worst of four seeds, and the integral ratio chosen for the planned peaking.
     - Open, with F24.
   * - F26
     - The settling run is not the product's loop: an ideal replica current, ideal phases into the TDC, no
       divider delay, and the bench's own tracking gains.
     - serious
     - Phase buffers, bias and replica on transistors, and the logic's own gains and dither.
     - Open. Not built yet.
   * - F27
     - The loop and logic benches run on committed corner files that predate the TDC's dummies.
     - serious
     - The corner files from a make target with their generator, and a drift row of at most 10 %.
     - Open. Not built yet.
   * - F28
     - The model's start is taken from the transistor run it is judged against.
     - serious
     - The start offset as an own row of at most 1 LSB, and the model started from the presets'
       prediction.
     - Open. Not built yet.
   * - F30
     - Records said "this revision" for figures of older revisions.
     - serious
     - Rerun the crossings and the ss and ff sweeps, or mark every older figure.
     - Partly. The README and ``doc/dco_benches.rst`` mark older figures. The crossings are not rerun yet.
   * - F31
     - The ring's ISF kicks bunch when the ring runs slow.
     - serious
     - Kicks spaced from the measured period, runs with a gap rejected, kicks paired, and the DC term from
       Δf under a DC current.
     - Open. Not built yet.
   * - E1
     - A 3-bit LFSR dither repeats every seven cycles, with a dead band and tones.
     - serious
     - Eight equally likely levels from three taps of a long LFSR, offset by half a step.
     - Open, with F24.
   * - E2
     - Tones of 0.5 to 1 ps scatter by several dB.
     - serious
     - Tones of 5 to 10 ps, a fit over all tones, the worst of four seeds.
     - Open, with F25.
   * - E3
     - θ' needs the d of the sampled edge, and a cycle's misalignment adds error that no row catches.
     - serious
     - The logic bench checks θ' - 4b against each applied d, and the budget carries the dither.
     - Open, with F24.
   * - E5
     - The 1 LSB start-offset row fails at ss, ff and N = 12.
     - serious
     - Preset runs on the transistor run's own deck with the same start and window.
     - Open, with F28.
   * - G1
     - The loop's presets come from committed corner files that put the DCO 1.2 to 1.5 % fast.
     - serious
     - Loop runs start where the product's band search ends, with the model's table from this revision's
       benches.
     - Open. Not built yet.
   * - G2
     - The whole loop at ss with N = 12 wandered 132 ps over its last microsecond.
     - serious
     - As G3, with the detector of F24.
     - Open. Not built yet.
   * - G3
     - The whole loop at tt with N = 12 and 14 missed both lock measures in the tracking gear.
     - serious
     - The whole loop with the logic's own gains, boost and dither at every ratio.
     - Open. Not built yet.

Minor cases of the review of calibration, model and corners:

- PULSE corners set the time step. Smooth edges behind the same 50 Ω and kit buffers in the TDC sweep, the
  fine charge deck, fine_carry and the divider bench (``doc/notes/bench_smooth_edges.rst``), all met in
  CI's run.
- The pwm_compare_inverted fault aimed at fine_dnl. It now fails ``pwm_window_charge`` on the short
  ``pwm_window`` bench, 10.87 to 10.92 states against at most 5 at tt, ss and ff, and CI's fault check
  passed.

Minor cases of the first loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - finding
     - fix
     - covered by
   * - The loop deck's 50 ps step gives a fine gain 12 % low.
     - The two-run form's transistor run uses 50 points a cycle.
     - Not built with the two-run form. The model bench measures at 50 steps a cycle.
   * - The logic's vectors never drove open_loop or a reset mid-run.
     - Vectors with both, and the open-loop path registered as in the model.
     - ``tests/test_logic.py`` compares RTL and model cycle by cycle with resets and open loop.
   * - "4 bins" of loss of lock had no value.
     - \|θ\| > 8 (T/4) for 8 cycles.
     - ``doc/logic.rst`` and the logic bench's phase-jump case.
   * - The gain overrides were 27 bits.
     - Two registers, GAIN0 and GAIN1.
     - ``rtl/plevane_regs.sv``.
   * - The flow had only the typical Liberty, and rst_n and ready entered unsynchronised.
     - Two-flop synchronizers, and the kit's slow and fast Liberty.
     - Synchronizers built and checked by the reset test (``reset_unknowns``). The flow comes later.
   * - Most checks of the logic bench retyped the fine map's formula.
     - Check the applied word independently.
     - The logic bench checks lock, flags and excursions around the model's plant.
   * - The loop's control script read nine edges at N = 12 and used tt values at every corner.
     - Four edges, gains scaled by the measured LSB, the offset from the flop bench at the corner.
     - Not built. The control script still refuses any corner but tt.
   * - loop_figures, unwrap_period, place_reference and find_presets had no tests, and NaN passed through.
     - Known-answer tests, and a NaN input fails.
     - ``tests/test_loop_bench.py`` and ``tests/test_measure.py``.
   * - The trim cell ran 11 % under an eighth of a unit.
     - The model takes the measured charge per count, and the fine bench covers the largest j.
     - The model bench's ``trim_charge_lsb``, and the ``fine`` bench's window timing.
   * - τs was 96.5 ps at ss.
     - The TDC sweep at ss and ff, and τs in the model.
     - ``doc/tdc_sweep.rst`` (τs/T 0.079 at ss), and the model bench's TDC run.

Minor findings of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - finding
     - fix
     - covered by
   * - A fixed enable wait equal to the bias's settling flips the first search step at N = 14 when the bias is
       8 % low.
     - Wait for the bias's ready, then check that the target is reachable.
     - ``bias_bmult`` makes ready and the sequencer waits for it. The logic bench's slow-ready case locks.
   * - cal_fail judged at F = 128 failed a target that F = 255 of band 63 reaches.
     - Check the end band at F = 0 or 255.
     - Built. The logic bench's target beyond the last band ends in cal_fail with lock never asserted.
   * - A change of nsel while running steps θ by whole cycles.
     - A write to nsel restarts the sequence.
     - Built. The logic bench writes nsel while locked and locks again at the new ratio.
   * - τs from an inverter line spans 0.65 to 1.8 times T/16 over corners.
     - A half-size replica stage on the starve bias.
     - ``tdc_sweep`` prints τs/T at each corner (``doc/tdc_sweep.rst``), and the model takes τs from its own
       TDC run.
   * - A slot is the difference of two buffered edges, and the split flop loaded p0 alone.
     - Budget 1.5 ps a slot from the ring and 1 ps a buffer, and equal flop and divider loads on every phase.
     - ``tdc`` holds the dummies. The ``phases`` bench measures the loaded phases with mismatch
       (``doc/dco_benches.rst``), outside CI.
   * - The duty budget left out the ring's own N/P mismatch.
     - A target σ of 3.5 ps.
     - The ``phases`` bench gives the duty cycle of all eight phases under five mismatch samples, outside CI.
   * - At 200 kHz nominal the LSB passes 250 kHz above a corner factor of 1.25.
     - Centre the LSB at 175 kHz and hold the factor to 0.67 to 1.4.
     - The fine cells follow the band current (F18), so the LSB no longer moves with the ring's gain. The
       ``fine`` bench gives the step (``doc/dco_benches.rst``).
   * - 63 steps of 10 MHz plus the fine range end near 1126 MHz.
     - Bands of 9 MHz, 450 to 1060 MHz at tt.
     - Replaced by the seven-bit band DAC of F1 and F3. The ``dco`` bench gives the coverage in CI.
   * - An 8-cycle window covers half a divider cycle at k = 4.
     - Measure one whole divider cycle.
     - The ``phases`` bench measures one whole divider cycle at 200 steps a DCO cycle.
   * - A bang-bang loop is slew-limited above σθ, so a large probe gives a false bandwidth.
     - Probe with 0.3 ps of white reference noise.
     - Replaced by demodulated reference tones (F16).
   * - The CI budget summed to 196.5 CPU-minutes.
     - Recomputed as 190.
     - CI time reported with each landing.
   * - A τs fault moves only the lock point in bang-bang lock, so no model row would move.
     - Replaced by the bias-filter bypass fault.
     - ``tests/faults/bias_filter_bypass.patch``, a fault entry on the jitter row.
