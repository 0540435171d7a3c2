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

Every figure below comes from the schematic (no block is drawn yet), simulated in ngspice on the SKY130 kit by
the bench named beside it, in the CI run of this revision. The closed loop runs at tt alone; its other corners
and the rows that need the DCO, fine and phases benches, the phase-domain model, the logic bench and the
logic's flow are listed in `signoff/pending`.

RESULTS_TABLE

## Commands

Run the closed loop on transistors at the typical corner (about two hours on one core):

    make loop

Run the tests (logic bench in Icarus, synthesis check, measurement and logic-model tests):

    make test

## Sign-off

The project is judged by `signoff`, a sign-off tool that this project needs and does not contain. CI runs
`signoff run signoff/plevane.toml` and prints `signoff/pending`, the list of rows, cells and faults not met or
not built yet. Only a run whose last line reads SIGNOFF PASS is signed off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE on the SKY130 kit |
| rtl/, tb/ | the loop logic in SystemVerilog and its testbench |
| benches/ | ngspice decks and bench scripts, with the measurement code |
| model/ | the logic's integer arithmetic in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | block interfaces, design review, design notes |
| tests/ | pytest tests |
