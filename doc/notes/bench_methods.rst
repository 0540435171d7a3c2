The dco, fine and phases benches
================================

The three benches measure the DCO as the loop uses it: the real ``bias_bmult`` feeds ``dco_core``, the
codes come from DC levels through kit buffers, every ring node drives its ``phase_buf``, and every phase
carries the loads of ``plevane_core`` (a ``sky130_fd_sc_hd__clkbuf_16`` behind 50 fF, 15 fF of wire, two
TDC flop inputs cut from the TDC's own dummies, and one divider input, real on ``p0`` and ``p4``). The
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
- Runs step at 50 points a DCO cycle (200 in the phases run), wait 3 DCO cycles (6 in the dco bench's
  first round) and stop on the divider's ``d2`` once they have the cycles they need.

Codes and currents
------------------

The benches find their codes from DC currents. One deck takes the DAC current into the ring's own starve
diode through a 0 V ammeter at the band codes 0, 1, 2, 4, ..., 64, 31, 63, 95 and 127, at 0 and 31 units
(``bench_dc_window_state.rst``). A fit of the binary band DAC then gives every band, the thermometer is
taken as linear, and the windowed cells are counted at their share of a unit. The DC deck is a different
netlist from the ring runs, so under mismatch it draws other samples. The benches therefore use its
currents only as ratios, through a law f(I) that ring runs fit.

The phases bench chooses its band from two anchors at F = 128, three bands either side of the band that a
prior law puts nearest 800 MHz, run in one session over four DCO cycles each. A power law through the two
then picks the band. The fine bench probes its bands instead (below).

dco
---

- The first round runs band 0 at F = 0, band 127 at F = 255 and the code nearest 800 MHz by the prior
  law, one session each. They anchor the law f(I), a monotone cubic in log-log through every run.
- The table of every band at F = 0 and F = 255 then names the codes that decide the figures: the pair of
  bands with the least overlap and the codes nearest 600 and 800 MHz. A run of either end of a band whose
  range holds 600 or 800 MHz, or a run within 1.5 % of it, stands for that target. These codes are run
  and put into the law, once or twice.
- Each run is one divider cycle, and its mean DAC current is printed beside the DC value.
- ``table_err_pct`` is the largest gap between a deciding run and the law through all other runs. The bench
  fails above 0.5 %.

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

- The anchors give the band, and F = 8t + 4 nearest 800 MHz by their law.
- One divider cycle from the third DCO cycle runs at 200 steps a DCO cycle. Each phase's rises and falls
  at VDD/2 on its loaded output give ``spacing_err_ps``, the worst mean slot against T/8, and
  ``duty_min_pct`` and ``duty_max_pct``. ``f_mhz`` is the mean frequency of that cycle.
