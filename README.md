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
and 16. The `dco`, `fine`, `phases` and `loop` figures come from CI's run of b999e16 with the locked
mismatch samples, and the loop's ff column from `signoff sim signoff/plevane.toml loop --corner ff` on the same
cells (`doc/loop.rst`), because that bench ran into its 30 minutes in CI. The `tdc_sweep` at ss and ff was
run on an earlier revision (`doc/tdc_sweep.rst`). The row `pwm_window_charge` reads 3.974, 3.942 and 4.003
states at tt, ss and ff on the short `pwm_window` bench, and 10.87 to 10.92 with its planted fault.

| row | limit | tt | ss | ff | source and run |
|---|---|---|---|---|---|
| dco_bottom | ≤ 600 MHz | 454.2 MHz | 438.9 MHz | 527.7 MHz | schematic, `dco`, CI run of b999e16 |
| dco_top | ≥ 800 MHz | 1269.7 MHz | 1039.2 MHz | 1630.8 MHz | schematic, `dco`, CI run of b999e16 |
| band_overlap | ≥ 3 % | 4.494 % | 3.291 % | 4.335 % | schematic, `dco`, least pair run directly, CI run of b999e16 |
| fine_step | ≤ 250 kHz | 172.7 kHz | 125.1 kHz | 191.9 kHz | schematic, `fine`, three samples, CI run of b999e16 |
| fine_monotonic | ≥ 0 LSB | 0.937 LSB | 0.883 LSB | 0.918 LSB | schematic, `fine`, three samples, CI run of b999e16 |
| fine_dnl | ≤ 1 LSB | 0.138 LSB | 0.216 LSB | 0.186 LSB | schematic, `fine`, three samples, CI run of b999e16 |
| phase_spacing | ≤ 10 ps | 3.59 ps | 4.22 ps | 3.96 ps | schematic, `phases`, five samples, CI run of b999e16 |
| duty_low | ≥ 48 % | 49.33 % | 49.90 % (48.21 % at -40 °C, own row duty_low_cold) | 49.53 % | schematic, `phases`, five samples, CI run of b999e16 |
| duty_high | ≤ 52 % | 49.97 % | 50.65 % | 50.30 % | schematic, `phases`, five samples, CI run of b999e16 |
| jitter | ≤ 15 ps at ss | | 7.63, 6.75, 6.10 ps | | model, `model`, CI run of b999e16 |
| jitter_stretch | ≤ 11 ps at ss | | 7.63, 6.75, 6.10 ps | | model, `model`, CI run of b999e16 |
| lock_time | ≤ 10 µs | 7.96, 7.66, 7.74 µs | 7.62, 8.12, 8.22 µs | 7.16, 6.80, 7.56 µs | model, `model`, CI run of b999e16 |
| bandwidth | 0.7 to 1.4 MHz | 4.94, 5.10, 5.13 MHz, missed | 4.93, 5.10, 5.03 MHz, missed | 4.78, 4.76, 4.99 MHz, missed | model, `model`, CI run of b999e16 |
| peaking | ≤ 1.5 dB | 1.39, 1.18, 0.95 dB | 1.10, 1.31, 1.08 dB | 2.01, 1.24, 1.45 dB, missed | model, `model`, CI run of b999e16 |
| lock_tt, lock | ≤ 100 ppm | 9.51 ppm | 16.30 ppm | time-out in CI; 0.27 ppm with `signoff sim` | schematic, `loop`, settling run, CI run of b999e16 |
| lock_tt_wander, lock_wander | ≤ 100 ps | 26.16 ps | 43.24 ps | time-out in CI; 33.20 ps with `signoff sim` | schematic, `loop`, settling run, CI run of b999e16 |
| power | ≤ 22 mW at tt | 11.84 mW | 11.19 mW | 12.76 mW with `signoff sim` | schematic, `loop`, transistor run, CI run of b999e16 |
| model_agreement | ≤ 20 % | 2.42 % | 1.40 % | time-out in CI; 9.65 % with `signoff sim` | schematic and model, `loop`, transistor run, CI run of b999e16 |
| loop_count | 0 cycles | 0 | 0 | time-out in CI; 0 with `signoff sim` | schematic, `loop`, transistor run, CI run of b999e16 |
| loop_correction | towards lock | 1 | 1 | time-out in CI; 1 with `signoff sim` | schematic, `loop`, transistor run, CI run of b999e16 |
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
| tdc_monotonic | 0 steps | 0 | 0, earlier revision, outside CI | 0, earlier revision, outside CI | schematic, `tdc_sweep`, tt in CI run of b999e16 |
| tdc_whole_cycle | 0 edges | 0 | 0, earlier revision, outside CI | 0, earlier revision, outside CI | schematic, `tdc_sweep`, tt in CI run of b999e16 |
| dummy_charge | ≤ 1 % | 0.13 % | 0.51 % | 0.15 % | schematic, `tdc_dummies`, CI run of b999e16 |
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
On a clean clone of 5bd127e, with an empty HOME on an 8-core machine, `.ci/run` took 51 min 19 s of wall time
and 328 CPU-minutes (19472 s user, 229 s system), and ended in SIGNOFF OPEN with every failing row on the
pending list. `make test` passed (489 pytest tests and both Icarus benches), 30 of the 40 items of the spec
check passed, and all three fault entries failed their rows. The `loop` bench at ff ran into its 30 minutes
there as in the run of b999e16, whose figures the table gives (the cells and benches are the same).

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
