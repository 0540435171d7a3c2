# Plevane

Plevane is an eight-phase all-digital PLL for the PHY of a wide stacked-memory interface on SKY130. It makes
600, 700 and 800 MHz from a 50 MHz reference with integer ratios of 12, 14 and 16, from 1.8 V ±5 % over
-40 to 125 °C. A four-stage pseudo-differential ring DCO is starved by a seven-bit band DAC and a fine DAC whose
lowest bits are pulse-width modulated in step with the reference, so the fine word reaches an eighth of a unit
without delta-sigma dither. A TDC of sense-amplifier flops samples the eight phases and the divider's state at
each reference edge. Synthesisable logic calibrates the loop from reset (band search, gain trim, acquisition)
and tracks with a bang-bang gear that hops bands as the temperature moves.

```
ref ─► clkbuf ─┬─────────────────────────────────────────────► plevane_ctrl (SystemVerilog, on ref)
               │  p0..p7, s, s4   ┌─────┐  q[16:0]                 │ band   │ th m j u      │ nsel
               └─────────────────►│ tdc ├────────────────────────► ▼        ▼               │
                                  └─────┘                     dco_band_dac ─icopy─► dco_fine_dac ◄─ s4, fb, k4
 bias_bmult ── nbias (RC filtered) ──────────────────────────►    │ iout          │ iout  │
                                                                  ▼               ▼       │
                                                dco_ring (shared starve node, 4 stages)   │
                                                        │ r0..r7                          ▼
                                  phase_buf ×8 ─► p0..p7 ─► PHY     p0 ─► div_tspc2 ─► div_mod68 ─► s, s4, fb, k4
```

## Results

No block is drawn yet, so every transistor figure below comes from the schematic, simulated in ngspice on
the SKY130 kit. The phase-domain model takes its parameters from transistor runs of the blocks at each
corner, and its noise figures are estimates from simulated sensitivities and device noise. Each figure
names its bench, which `signoff sim signoff/plevane.toml BENCH --corner C` runs, and the CI run of this
revision ran the same benches for the rows it judges.

Rows of the specification and of the project's own configuration. Three figures for the model are N = 12, 14
and 16. The `dco`, `fine`, `phases` and `loop` figures come from `signoff sim signoff/plevane.toml BENCH
--corner C` on this revision's cells (`doc/dco_benches.rst`, `doc/loop.rst`), with the mismatch samples named;
CI runs the same benches with the locked samples (fine three, phases five). The `tdc_sweep` at ss and ff was
run on an earlier revision (`doc/tdc_sweep.rst`). The row `pwm_window_charge` reads 3.974, 3.942 and 4.003
states at tt, ss and ff on the short `pwm_window` bench, and 10.87 to 10.92 with its planted fault.

| row | limit | tt | ss | ff | source and run |
|---|---|---|---|---|---|
| dco_bottom | ≤ 600 MHz | 454 MHz | 439 MHz | 528 MHz | schematic, `dco`, signoff sim on this revision's cells |
| dco_top | ≥ 800 MHz | 1270 MHz | 1039 MHz | 1631 MHz | schematic, `dco`, as above |
| band_overlap | ≥ 3 % | 4.494 % | 3.291 % | 4.335 % | schematic, `dco`, least pair run directly |
| fine_step | ≤ 250 kHz | 172.7 kHz, three samples | 125.2 kHz, three samples | 191.9 kHz, three samples | schematic, `fine` |
| fine_monotonic | ≥ 0 LSB | 0.937 LSB | 0.883 LSB | 0.918 LSB | schematic, `fine`, three samples |
| fine_dnl | ≤ 1 LSB | 0.138 LSB | 0.216 LSB | 0.186 LSB | schematic, `fine`, three samples |
| phase_spacing | ≤ 10 ps | 3.59 ps, two samples | 4.22 ps, two samples | 3.24 ps, two samples | schematic, `phases` |
| duty_low | ≥ 48 % | 49.33 %, two samples | 48.21 % at -40 °C, two samples | 49.59 %, two samples | schematic, `phases` |
| duty_high | ≤ 52 % | 49.97 %, two samples | 50.65 %, two samples | 50.18 %, two samples | schematic, `phases` |
| jitter | ≤ 15 ps at ss | | 7.82, 6.85, 6.21 ps | | model, `model` |
| jitter_stretch | ≤ 11 ps at ss | | 7.82, 6.85, 6.21 ps | | model, `model` |
| lock_time | ≤ 10 µs | 7.38, 7.50, 7.38 µs | 8.58, 7.98, 8.20 µs | 7.08, 7.18, 7.30 µs | model, `model` |
| bandwidth | 0.7 to 1.4 MHz | 5.22, 5.30, 5.27 MHz, missed | 5.11, 5.14, 5.05 MHz, missed | 4.83, 5.08, 4.99 MHz, missed | model, `model` |
| peaking | ≤ 1.5 dB | 1.24, 1.23, 1.32 dB | 1.06, 1.21, 1.20 dB | 1.62, 1.49, 1.35 dB, missed | model, `model` |
| lock_tt, lock | ≤ 100 ppm | 9.51 ppm | 16.30 ppm | 0.27 ppm, time-out in CI | schematic, `loop`, settling run |
| lock_tt_wander, lock_wander | ≤ 100 ps | 26.16 ps | 43.24 ps | 33.20 ps | schematic, `loop`, settling run |
| power | ≤ 22 mW at tt | 11.84 mW | 11.19 mW | 12.76 mW | schematic, `loop`, transistor run |
| model_agreement | ≤ 20 % | 2.42 % | 1.40 % | 9.65 % | schematic and model, `loop`, transistor run |
| loop_count | 0 cycles | 0 | 0 | 0 | schematic, `loop`, transistor run |
| loop_correction | towards lock | 1 | 1 | 1 | schematic, `loop`, transistor run |
| logic_bench | 0 failures | 0 | | | RTL around the model, `logic` |
| logic_calfail | ≥ 1 case | 4 cases | | | RTL around the model, `logic` |
| logic_reset | 0 bits | 0 bits | | | Icarus, `logic` |
| flow_routed, flow_setup, flow_hold | | not built | | | |
| bias_current | 4.25 to 5.75 µA | 4.97 to 5.17 µA | 4.87 to 5.15 µA | 5.00 to 5.22 µA | schematic, `bias`, -40 and 125 °C, 1.71 and 1.89 V |
| bias_ready | ≤ 1.5 µs | 1.19 µs | 1.40 µs | 1.01 µs | schematic, `bias`, as above |
| bias_filter_corner | 2.5 to 5 kHz | 3.23 to 3.70 kHz | 2.60 to 2.94 kHz | 4.12 to 4.77 kHz | schematic, `bias_noise`, three loads |
| band_latch | holds and loads | holds and loads | holds and loads | holds and loads | schematic, `band_dac` |
| carry_overshoot | ≤ 0.25 LSB | 0 LSB | 0 LSB | 0 LSB | schematic, `fine_carry` |
| divider_sequence | 0 states | 0 | 0 | 0 | schematic, `divider` |
| tdc_monotonic | 0 steps | 0 | 0, outside CI | 0, outside CI | schematic, `tdc_sweep` |
| tdc_whole_cycle | 0 edges | 0 | 0, outside CI | 0, outside CI | schematic, `tdc_sweep` |
| dummy_charge | ≤ 1 % | 0.17 % | 0.18 % | 0.45 % | schematic, `tdc_dummies` |
| band_hop_excursion | ≤ 62 ps | 44.9 ps | | | RTL around the model, `logic` |

Rows not met stand in `signoff/pending` with their reasons. Every transistor row of the specification now
runs in CI at tt, ss and ff. The model's loop sits near 5 MHz instead of 0.7 to 1.4 MHz after three recorded
attempts, and the peaking row is missed at ff (`doc/notes/model_tracking_bandwidth_quiet_supply.rst`). The
`dco` (8.8 to 12.2 CPU-minutes a corner) and `fine` (4.6 to 12.6 a sample) benches still run over their CPU
budgets of 7 and 5 (`doc/notes/bench_run_time.rst`). The `loop` bench at ff ends in 23 to 26 minutes of its
30, and at ss it locks 0.25 µs before the latest time that its stop allows
(`doc/notes/loop_ss_gear_shift.rst`).

Block figures at tt, ss and ff are in the datasheet (`doc/datasheet.rst`), the crossings in
`doc/crossings.rst`, the TDC sweep in `doc/tdc_sweep.rst` and the model's figures and plots in
`doc/model.rst`.

## Commands

Run the tests (logic benches in Icarus, synthesis and timing of the logic, the models and the measurement
code):

    make test

Run the whole transistor loop at the typical corner (about 100 minutes on one core; `doc/loop_tt.rst`
records its run on this revision):

    make loop

Run each block's shortest bench at the crossings (about an hour on four cores):

    make crossings

The bring-up loops with a behavioural DCO are not part of the sign-off. `make loop-scaffold` runs the
all-behavioural one, and `STAGE=loop_scaffold_tdc` or `STAGE=loop_scaffold_divider` puts the TDC or also the
divider on transistors.

## Sign-off

The project is judged by `signoff`, a sign-off tool that this project needs and does not contain. CI runs
`make test` and then `signoff run signoff/plevane.toml`, and prints `signoff/pending`, the list of rows,
cells and faults not met or not built yet. Only a run whose last line reads SIGNOFF PASS is signed off.
On a clean clone of b999e16, with an empty HOME on an 8-core machine, `.ci/run` took 55 min 1 s of wall time
and 354 CPU-minutes (21027 s user, 239 s system). `make test` passed, 30 of the 40 items of the spec check
passed, and all three fault entries failed their rows. The run ended in SIGNOFF FAIL only because the `loop`
bench at ff ran into its 30 minutes beside every other bench. Its five rows stand in `signoff/pending` again
since that run, so the next CI run is expected to end in SIGNOFF OPEN; it has not been run on this revision.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE on the SKY130 kit |
| rtl/, tb/ | the loop logic in SystemVerilog and its testbench |
| benches/ | ngspice decks and bench scripts, with the measurement code |
| model/ | the phase-domain model, the logic's cycle model and the fitted parameters of each corner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, block interfaces, design review, design notes, figures |
| tests/ | pytest tests |
