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
and 16. The `tdc_sweep` at ss and ff and the `dco`, `fine` and `phases` benches ran with `signoff sim`,
outside CI (`doc/tdc_sweep.rst`, `doc/dco_benches.rst`). In this revision the TDC's dummy inputs became gate
capacitors of the same charge. The `dco` bench at every corner and `phases` at tt and ss ran again on it;
the figures marked (a) were run on earlier revisions and were not repeated.

| row | limit | tt | ss | ff | source and run |
|---|---|---|---|---|---|
| dco_bottom | ≤ 600 MHz | 453 MHz | 438 MHz | 526 MHz | schematic, `dco`, outside CI |
| dco_top | ≥ 800 MHz | 1268 MHz | 1038 MHz | 1626 MHz | schematic, `dco`, outside CI |
| band_overlap | ≥ 3 % | 4.29 % | 3.20 % | 3.63 % | schematic, `dco`, outside CI |
| fine_step | ≤ 250 kHz | 171 kHz, two samples (a) | 122 kHz, no mismatch (a) | 189 kHz, three samples (a) | schematic, `fine`, outside CI |
| fine_monotonic | ≥ 0 LSB | 0.926 LSB, two samples (a) | 0.973 LSB, no mismatch (a) | 0.877 LSB, three samples (a) | schematic, `fine`, outside CI |
| fine_dnl | ≤ 1 LSB | 0.107 LSB, two samples (a) | 0.030 LSB, no mismatch (a) | 0.137 LSB, three samples (a) | schematic, `fine`, outside CI |
| phase_spacing | ≤ 10 ps | 2.50 ps, two samples (a) | 3.41 ps, two samples | 4.27 ps, five samples (a) | schematic, `phases`, outside CI |
| duty_low | ≥ 48 % | 49.51 %, two samples (a) | 50.08 %, two samples | 49.57 %, five samples (a) | schematic, `phases`, outside CI |
| duty_high | ≤ 52 % | 50.02 %, two samples (a) | 50.69 %, two samples | 50.45 %, five samples (a) | schematic, `phases`, outside CI |
| jitter | ≤ 15 ps at ss | | 7.82, 6.85, 6.21 ps | | model, `model` |
| jitter_stretch | ≤ 11 ps at ss | | 7.82, 6.85, 6.21 ps | | model, `model` |
| lock_time | ≤ 10 µs | 7.38, 7.50, 7.38 µs | 8.58, 7.98, 8.20 µs | 7.08, 7.18, 7.30 µs | model, `model` |
| bandwidth | 0.7 to 1.4 MHz | 5.22, 5.30, 5.27 MHz, missed | 5.11, 5.14, 5.05 MHz, missed | 4.83, 5.08, 4.99 MHz, missed | model, `model` |
| peaking | ≤ 1.5 dB | 1.24, 1.23, 1.32 dB | 1.06, 1.21, 1.20 dB | 1.62, 1.49, 1.35 dB, missed | model, `model` |
| lock_tt, lock | ≤ 100 ppm | 6.19 ppm | 2.92 ppm | time-out in CI; 7.91 ppm outside | schematic, `loop`, settling run |
| lock_tt_wander, lock_wander | ≤ 100 ps | 6.55 ps | 7.39 ps | time-out in CI; 23.3 ps outside | schematic, `loop`, settling run |
| power | ≤ 22 mW at tt | 11.54 mW | 10.92 mW | 12.42 mW outside CI | schematic, `loop`, transistor run |
| model_agreement | ≤ 20 % | 4.30 % | 7.40 % | time-out in CI; 6.76 % outside | schematic and model, `loop`, transistor run |
| loop_count | 0 cycles | 0 | 0 | time-out in CI; 0 outside | schematic, `loop`, transistor run |
| loop_correction | towards lock | 1 | 1 | time-out in CI; 1 outside | schematic, `loop`, transistor run |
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

Rows not met or not run in CI stand in `signoff/pending` with their reasons. In short: the DCO's own
benches run at three to seven times their CPU budgets, so `dco`, `fine` and `phases` run outside CI and are
recorded in `doc/dco_benches.rst`; CI has the CPU for `dco` but not the wall time while the `loop` bench
at ff runs into its 30 minutes (`doc/notes/bench_run_time.rst`). The model's loop sits near 5 MHz instead
of 0.7 to 1.4 MHz after three recorded attempts, the last with a quieter bias filter and vbn branch: no
start value of the tracking gain gives the bandwidth row at tt and ss together, and the peaking row, met
on the model's seed at tt and ss, is missed at ff (`doc/notes/model_tracking_bandwidth_quiet_supply.rst`).
The `loop` bench closes the loop in the specification's two-run form (`doc/loop.rst`) and meets its rows
at tt and ss. At ff it still does not finish within its 30 minutes: the TDC's dummy inputs no longer slow
the ff decks, but the real TDC does at -40 °C (`doc/notes/loop_ff_run_time.rst`).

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
This revision ends in SIGNOFF OPEN, with every failing row on the pending list. On a clean clone of
de67165, with an empty HOME on an 8-core machine, `.ci/run` took 45 min 47 s of wall time and 191 CPU-minutes
(11254 s user, 188 s system). `make test` passed (299 pytest tests and both Icarus benches), 18 of the 37
items of the spec check passed and every other stands in `signoff/pending`, and both fault entries failed
their rows. The `loop` bench took 26.8 minutes of wall time at tt and 24.6 at ss, and at ff it ran into its
30-minute time-out, as `doc/notes/loop_ff_run_time.rst` describes.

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
