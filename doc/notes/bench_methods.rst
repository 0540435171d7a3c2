The dco, fine and phases benches
================================

The three benches measure the DCO as the loop uses it: the real ``bias_bmult`` feeds ``dco_core``, the
codes come from DC levels through kit buffers, every ring node drives its ``phase_buf``, and every phase
carries the loads of ``plevane_core`` (a ``sky130_fd_sc_hd__clkbuf_16``, in the phases bench its gate
equivalent, behind 50 fF, 15 fF of wire, two TDC flop inputs cut from the TDC's own dummies, and one
divider input, real on ``p0`` and ``p4``). The
divider (``div_tspc2`` on ``p0`` and ``div_mod68``) loads the codes with ``fb``, clocks the windows with
``k4`` and gives them its state. All three are Python command benches around ngspice. The figures'
arithmetic and its tests are in ``benches/dco_figures.py``, and the shared code is in these modules of
``benches/``:

- ``simulation.py`` runs ngspice decks and sessions, checks their logs and reads the corner.
- ``dco_deck.py`` turns codes into levels and assembles the DCO decks.
- ``dco_cells.py`` reads the cell netlists and cuts from them the variants of ``dco_core``, the phase
  dummies and the fine DAC's cells.
- ``ring_supplies.py`` starts the stage supplies near their running levels.
- ``dco_waves.py`` holds the run stops and the windows that frequencies and currents are taken over.
- ``code_search.py`` measures the DAC currents at DC and searches for a band.

Ring runs
---------

- The ring runs of one round go into ngspice sessions, each of which reads and expands the netlist once
  and runs its codes one after another. Code bits that change between the runs of a session have a
  source and kit buffer for each pattern of levels, and the session alters those sources before each run.
- Every run solves its own operating point with ``fb`` held high, so that the latches hold the codes,
  and with one ring node pair kicked. The supplies of the four stages start at 0.69 of their running
  shift from the rails (``bench_starve_settling.rst``), which each bench learns from its own runs. Codes
  whose currents differ by more than 15 % go into separate sessions for that reason.
- Runs step at 50 points a DCO cycle (100 in the phases run), wait 3 DCO cycles (2 in the dco bench, whose
  runs start as a load leaves the DCO, and in the phases run) and stop on the divider's ``d2`` once they have
  the cycles they need (the phases bench counts the rises of ``p0``).

Codes and currents
------------------

The benches find their codes from DC currents. One deck takes the DAC current into the ring's own starve
diode through a 0 V ammeter at the band codes 0, 1, 2, 4, ..., 64, 31, 63, 95 and 127, at 0 and 31 units
(``bench_dc_window_state.rst``). A fit of the binary band DAC then gives every band, the thermometer is
taken as linear, and the windowed cells are counted at their share of a unit. The DC deck is a different
netlist from the ring runs, so under mismatch it draws other samples. The benches therefore use its
currents only as ratios, through a law f(I) that ring runs fit.

The phases bench anchors its band at F = 128 from a prior for the process corner, and the fine bench
probes its bands (below).

dco
---

The dco bench keeps every ring run in one ngspice session in pipe mode (``benches/pipe_session.py``), so
the deck is read and expanded once and the bench chooses each round from the runs before it.

- The DC deck gives the currents of every band at F = 0 and F = 255, as above.
- Each run starts as a load leaves the DCO. The divider's counter starts in its last state under ``.ic``,
  and B-sources hold the stage supplies and the four window flops while the operating point is solved,
  then let go after the first step (``bench_dco_run_start.rst``). The session alters the held levels, the
  band code and the fine word from run to run.
- The first round runs the ends, band 0 at F = 0 and band 127 at F = 255, over one divider cycle each.
  Two law anchors follow at the bands at F = 0 that the power law through the ends puts nearest 600 and
  800 MHz. An anchor averages six DCO cycles and only places the law f(I), a monotone cubic in log-log
  through every run.
- A pair is bands b and b + 1 that both meet 600 to 800 MHz, and its overlap is
  f(b, 255)/f(b + 1, 0) - 1. Pairs are ranked by their DC ratio I(b, 255)/I(b + 1, 0), taken to the
  exponent of f against I at the pair's current. Each run pair gives that exponent directly, and the
  ranking takes the least-squares line in ln I through the run pairs' exponents. The exponent falls from
  about 0.78 near 600 MHz to about 0.5 near 800 MHz at ss, so it decides the least pair there, while the
  DC ratio rises with the band.
- The codes that decide the figures are then run, both codes of a pair in the same session: the codes of
  f_bottom and f_top (the ends, where the coverage has no gap), the lowest and highest pairs that may meet
  the range, and every pair whose ranked overlap lies within the table's error of the least ranked
  overlap. Rounds repeat until no deciding code is left unrun, at most six times.
- The table's error has two parts, both measured and printed. Its frequency error at a code that was not
  run is the gap between the run nearest in current (other than the ends) and the law through all other
  runs, and it widens the bands that may meet 600 or 800 MHz. Its overlap error is the largest gap between a run pair's overlap and its ranked
  overlap, and no less than the gap between the ratio of the mean DAC currents in the pair's two runs and
  its DC ratio, plus twice the DC fit's largest residual. Both are taken as 0 for the first choice only.
- A deciding code that was not run fails the bench with no figure printed. f_bottom_mhz, f_top_mhz and
  overlap_min_pct come from direct runs, and the bench fails if the code of any of them was not run.
- ``table_err_pct`` is the largest gap between a run other than the ends and the law through all other
  runs. It starts from no value, and the bench fails if no run could be compared or the gap exceeds 0.5 %.

fine
----

The fine bench needs no DC deck. Its ring runs share one ngspice session in pipe mode, which reads and
expands the deck once and takes its runs one at a time, so that each run can be chosen from the last.

- Currents come from the DAC's design ratios: band b and fine word F draw (35.35 + b) band steps times
  1 + 0.0025 s(F), where s counts the units and the windowed cells' share. The DC deck puts the band DAC
  within 0.1 % of that line at tt, in every sample. The bench uses these currents only as ratios.
- A probe runs a band at F = 0 for two DCO cycles after two more and pauses. The first probe takes the band
  that the corner's prior law puts nearest 800 MHz at F = 128, and the next one the band that the last
  probe names with the prior's exponent. When a probe names its own band, it runs on as the band's end at
  F = 0. F = 255 then runs from its own operating point.
- An end is measured over one whole divider cycle that starts at the first rise of p0 after the first
  load (where ``fb`` falls into state 0) and after three DCO cycles from the ring's first rise. Before the
  first load the window flops hold what the operating point left them: at tt a run at F = 0 kept its PWM
  window on for 8.8 of its first 16 DCO cycles. A run goes on until it holds that cycle, which took 20 to
  32 DCO cycles at tt and ff.
- The power law through the two ends places F = 128 of the band. The neighbour on the side of 800 MHz is
  then probed (unless the ends' law puts it more than twice as far away) and its F = 128 is taken from its
  probe with the ends' exponent. If it lies nearer, its ends are run, and its own neighbour is checked in
  turn. ``step_khz`` is (f255 - f0)/255 in the band that stands.
- The charge deck keeps ``dco_core`` with the ring reduced to its starve diode, decap and enable pull-up,
  and gives every current cell of the fine DAC its own ammeter. The divider runs at 800 MHz from a
  50 ohm source through kit clock buffers, as in the divider bench. The source is a smooth clock (the
  tanh of a sine) with 100 ps edges. Each divider cycle after the first load carries one set of counts
  (m, j, u), changed in the middle of the cycle before and loaded by ``fb``. The first cycle repeats the
  first set and is dropped, because the divider passes its state 0 before the first load from an
  operating point that it never holds in use. At ss a PWM window that turned on there stayed on into the
  first cycle after the load, where m = 0 then read 0.37 LSB.
- The units' charges, in the order in which th turns them on, and the PWM window's charge for every m of
  N = 16 give the charge of all 256 codes, and from it ``min_step_lsb`` and ``dnl_abs_lsb`` in LSB of the
  end-point slope.
- In the first sample of a corner (or a run without mismatch) five more cycles carry the PWM, trim and
  quarter counts that only N = 12 and 14 use, and the bench prints the DNL at those ratios.
  ``window_err_ps`` is the largest gap between a window's length at its switch gates and its count of clock
  periods.
- The charges of every code go to ``fine_charges.txt`` in the run's folder, with the band, both ends and
  the stage supplies' running shift, where ``make fine-sweep`` finds them.

phases
------

The phases bench runs everything in one ngspice session in pipe mode (``simulation.Session``), which
reads and expands the netlist once and takes its control lines run by run, so the bench can choose the
code from the anchor's waveform without a second session.

- The PHY's strobe drivers are ``phy_load``, their input as gate capacitors of the same charge
  (``benches/phy_load.sp``), placed after the divider with the code drivers behind them. The
  ``phy_load`` bench and its row ``phy_charge`` compare the charge of a full swing with the real
  ``sky130_fd_sc_hd__clkbuf_16``'s input at both edges.
- The band bits, the thermometer and the PWM count's top bit each have a source and a kit inverter of
  their own, which the session alters between runs. The other bits share two buffers.
- The operating point holds the ring's eight nodes, ``div_tspc2``'s output and the fine DAC's window
  flops, and starts with gmin stepping (``bench_phases_operating_point.rst``).
- Codes are compared by their nominal DAC currents: the band DAC's offset and bit sources in unit
  devices, read from ``dco_band_dac``, and the fine unit's 0.254 % of the band current. No DC deck is
  run.
- The anchor runs F = 128 of the band that lay nearest 800 MHz at the process corner without mismatch
  (tt 36, ss 46, ff 22), over four DCO cycles from the third at 50 steps a cycle. A power law of the
  corner's exponent (0.72, 0.56, 0.76) through it picks the band whose F = 128 lies nearest 800 MHz
  and F = 8t + 4 nearest 800 MHz in it. A band more than three from the anchor gets a second anchor,
  and the law then runs through both.
- One whole divider cycle from the second DCO cycle runs at 100 steps a DCO cycle. Each phase's rises
  and falls at VDD/2 on its loaded output give ``spacing_err_ps``, the worst mean slot against T/8, and
  ``duty_min_pct`` and ``duty_max_pct``. ``f_mhz`` is the mean frequency of that cycle.
- ``benches/phases.py --compare`` (the ``phases_ab`` bench of ``benches/long.toml``, ``make
  phases-ab``) runs the chosen code again in the same sample at 200 steps a DCO cycle, and in a second
  session with the real drivers, and prints the gaps.
