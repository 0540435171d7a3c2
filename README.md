# Plevane

Plevane is an eight-phase all-digital PLL for the PHY of a wide stacked-memory interface on SKY130. It makes
600, 700 and 800 MHz from a 50 MHz reference with integer ratios of 12, 14 and 16, from 1.8 V ±5 % over
-40 to 125 °C. A four-stage pseudo-differential ring DCO is starved by a binary band DAC and a fine DAC whose
lowest bits are pulse-width modulated in step with the reference, so the fine word reaches an eighth of a unit
without delta-sigma dither. A TDC of sense-amplifier flops samples the eight phases and the divider's state at
each reference edge, and synthesisable logic closes the loop.

```
ref ─► clkbuf ─┬─────────────────────────────────────────────► plevane_ctrl (SystemVerilog, on ref)
               │  p0..p7, s, s4   ┌─────┐  q[16:0]                 │ band   │ th m j        │ nsel
               └─────────────────►│ tdc ├────────────────────────► ▼        ▼               │
                                  └─────┘                     dco_band_dac  dco_fine_dac ◄─ s4, fb
 bias_bmult ── nbias (RC filtered) ──────────────────────────►    │ iout       │ iout     │
                                                                  ▼            ▼          │
                                                dco_ring (shared starve node, 4 stages)   │
                                                        │ r0..r7                          ▼
                                  phase_buf ×8 ─► p0..p7 ─► PHY     p0 ─► div_tspc2 ─► div_mod68 ─► s, s4, fb
```

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated in ngspice on the SKY130 kit
by the bench named beside it. The closed loop runs at tt alone. Its other corners and the rows that need the
DCO, fine and phases benches, the phase-domain model, the logic bench and the logic's flow are listed in
`signoff/pending`.

Rows of the specification and of the project's own configuration, from the CI run of `signoff run` on a
clean clone of commit eb2ee32. An earlier `signoff sim signoff/plevane.toml loop --corner tt` run of the same
revision printed the same loop figures:

| row | figure | limit | corners | run |
|---|---|---|---|---|
| lock_tt | 11.8 ppm | ≤ 100 ppm | tt | `loop` |
| lock_tt_wander | 21.3 ps | ≤ 100 ps | tt | `loop` |
| power | 8.96 mW | ≤ 22 mW | tt | `loop` |
| bias_filter_corner | 14.0, 11.5, 17.5 kHz | 10 to 20 kHz | tt, ss, ff | `bias_noise` |
| carry_overshoot | 0, 0, 0 LSB | ≤ 0.25 LSB | tt, ss, ff | `fine_carry` |
| tdc_monotonic | 0 steps | 0 | tt | `tdc_sweep` |
| tdc_whole_cycle | 0 edges | 0 | tt | `tdc_sweep` |
| band_latch | holds and loads | holds and loads | tt, ss, ff | `band_dac` |
| divider_sequence | 0 states | 0 | tt, ss, ff | `divider` |

The closed loop at tt starts from presets that the loop bench finds with four short DCO runs (band 35,
F = 105, with a fine LSB of 114 kHz near 800 MHz). It is closed at 131 ns with half a DCO cycle of phase
error (the logic reads θ = 16 in units of T/32 on the closing edge), reaches the tracking gear at 0.591 µs
and runs 1.02 µs more. Its phase error is plotted in `doc/figures/loop_lock_tt.png`, made by
`benches/plot_loop.py` from the waveform of the `signoff sim` run.

Block figures at tt on this revision. The `band_dac` and `divider` figures come from the same CI run; the
others from `signoff sim signoff/plevane.toml BENCH --corner tt`, since `signoff run` skips a bench that no
row uses:

| block | figure | bench |
|---|---|---|
| bias_bmult | 4.995 µA reference, ready after 1.06 µs, 0.16 mW | `bias` |
| dco_band_dac | 287 µA at code 0, 5.70 µA a step, DNL 0.10 LSB | `band_dac` |
| dco_fine_dac | 0.866 µA a unit, 0.096 µA a trim cell, window error up to 375 ps | `fine_dac` |
| dco_ring | 513, 809 and 991 MHz at 0.28, 0.5 and 0.66 mA, 3.5 mW | `ring` |
| phase_buf | 3.2 mW for eight buffers with their PHY loads at 809 MHz | `ring` |
| div_tspc2, div_mod68 | no sequence error, s settles 332 ps after p0, 0.45 mW, 1.3 GHz at most | `divider` |
| sa_flop | 148 ps clock to q, 16 ps aperture, 3.25 fF input | `sa_flop` |
| tdc | no decode error at 14 positions, τs = 76.9 ps (T/16 is 78.1 ps) | `tdc` |

## Commands

Run the closed loop on transistors at the typical corner (about an hour on one core, with two for the
first five minutes):

    make loop

Run the tests (logic bench in Icarus, synthesis check, measurement and logic-model tests):

    make test

The bring-up loops with a behavioural DCO are not part of the sign-off. `make loop-scaffold` runs the
all-behavioural one, and `STAGE=loop_scaffold_tdc` or `STAGE=loop_scaffold_divider` puts the TDC or also the
divider on transistors.

## Sign-off

The project is judged by `signoff`, a sign-off tool that this project needs and does not contain. CI runs
`signoff run signoff/plevane.toml` and prints `signoff/pending`, the list of rows, cells and faults not met or
not built yet. Only a run whose last line reads SIGNOFF PASS is signed off. This revision ends in SIGNOFF
OPEN, with every failing row on the pending list. On a clean clone of eb2ee32, with an empty HOME on an
8-core machine, `.ci/run` took 56 min 34 s of wall time and 112 CPU-minutes (6652 s user, 40 s system).
The closed loop at tt is the longest bench, at 56 minutes, against the 30 minutes a corner that CI aims at
(`doc/notes/ci_run_time.rst`).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE on the SKY130 kit |
| rtl/, tb/ | the loop logic in SystemVerilog and its testbench |
| benches/ | ngspice decks and bench scripts, with the measurement code |
| model/ | the logic's integer arithmetic in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, block interfaces, design review, design notes, figures |
| tests/ | pytest tests |
