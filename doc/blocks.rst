Blocks and interfaces
=====================

Every analog block is one hand-written SPICE subcircuit in ``cells/``. The eight leaf blocks are listed in
``signoff/plevane.toml``. Three upper levels are plain netlists in ``cells/`` that the benches include:
``tdc`` (which holds ``sa_flop`` instances), ``dco_core`` (ring, band DAC and fine DAC, the block that will be
drawn) and ``plevane_core`` (every analog block, the phase loads and the estimated wire loads).

Buses are written bit by bit with the most significant bit first, so ``th30 ... th0`` and ``b6 ... b0``.
Digital inputs are full-swing CMOS levels from kit standard cells.

Ports
-----

==============  ========================================================================================  ============================================
block           ports                                                                                     notes
==============  ========================================================================================  ============================================
bias_bmult      VDD VSS en nbias ready                                                                    nbias is RC filtered after ready
dco_band_dac    VDD VSS nbias ld b6..b0 iout icopy                                                        sinks I_band from iout, I_band/16 from icopy
dco_fine_dac    VDD VSS icopy ld ck th30..th0 m3..m0 j4..j0 u4..u0 s3..s0 iout                            every cell mirrored from icopy
dco_ring        VDD VSS en istarve vbn r0..r7                                                             istarve is the PMOS starve node
dco_core        VDD VSS en nbias ld ck b6..b0 th30..th0 m3..m0 j4..j0 u4..u0 s3..s0 istarve vbn r0..r7    the ring with both DACs
phase_buf       VDD VSS a y                                                                               non-inverting
div_tspc2       VDD VSS ck d2 d2b                                                                         ck is p0
div_mod68       VDD VSS ck ck4 nsel1 nsel0 s3..s0 s43..s40 fb k4                                          ck is d2, ck4 is p4
sa_flop         VDD VSS ck d q                                                                            samples d on the rising edge of ck
tdc             VDD VSS ref vbp vbn p0..p7 s3..s0 s43..s40 q16..q0                                        vbp and vbn come from the ring
==============  ========================================================================================  ============================================

We changed three things from the plan's port list, and the reasons are below.

- ``dco_band_dac`` and ``dco_fine_dac`` take ``ld`` from the divider's ``fb``. Both DACs load their codes
  while ``ld`` is high, so a band hop and the fine word that compensates it act on the same DCO edge.
- ``dco_ring`` brings out ``vbn``, its NMOS starve bias, and ``tdc`` takes ``vbp`` (the ring's ``istarve``)
  and ``vbn``. The replica stage that sets the split delay must be starved exactly like a ring stage.
- The divider's states are numbered from its wrap, where the DACs load. The windows of the PWM unit and the
  trim cells therefore start at state 0, and the lock point lies in state N/2. This is the plan's load at
  W = N/2 with the count shifted by N/2, and it reduces the PWM gate to a plain magnitude comparison.

Current and bias conventions
----------------------------

- ``nbias`` is the gate voltage at which the reference device, a ``sky130_fd_pr__nfet_01v8`` of W = 1 um and
  L = 4 um with its source at VSS, sinks 5 uA at tt and 27 C (Vgs is about 0.99 V). Every DAC current is a
  ratio of this device.
- The DACs sink current from ``iout``, which is tied to the ring's ``istarve``. The ring's PMOS diode sits at
  about 1 V, and the DACs must keep their accuracy for ``iout`` down to 0.6 V.
- At tt the ring runs at 800 MHz with about 0.49 mA of DAC current. The band DAC gives 0.23 mA at code 0
  and 6.5 uA a code (about 5.6 MHz near 800 MHz), and a fine LSB is 1/3200 of the band current, about
  0.15 uA or 170 kHz there (``doc/dco_frequency_plan.rst``).

Divider state and timing
------------------------

- ``d2`` toggles on every rising edge of ``p0``. The counter ``c`` counts ``d2`` cycles and wraps after
  N/2 of them, where N is 12, 14 or 16 for ``nsel`` = 0, 1 or 2 (``nsel`` = 3 acts as 2).
- The state is ``s = 2c + d2``. It steps 0, 1, ..., N-1 on successive rising edges of ``p0``.
- ``s4`` is ``s`` retimed on the rising edge of ``p4``, half a DCO cycle later, so every bit of ``s4``
  changes at the same time.
- ``fb`` is high for exactly one DCO cycle in each divider cycle, while ``s4`` is N-1. It is retimed on
  ``p4`` and is free of glitches.

DAC loading and windows
-----------------------

- Both DACs are transparent while ``ld`` is high and hold while it is low. The logic changes its outputs just
  after a reference edge, which in lock lies in state N/2, far from the load.
- The fine word F = 8t + k turns on t of the 31 thermometer units (``th``). The PWM unit is on for the first
  m states of each divider cycle, where the logic sets m = round_half_up(kN/8). Its windows never include
  state N-1, so the thermometer's change during the load joins the windows without a gap or an overlap.
- There are two trim cells of one LSB each. Cell A is on for the first (j+1)/2 states and cell B for the
  first j/2, with integer division, so the trim adds j/N LSB on average for j from 0 to 2N. Two cells are
  needed because the rounding of m at N = 12 and 14 leaves gaps of up to 16/N LSB between adjacent codes.
- The proportional cell is a quarter LSB and is on for the first u states, so it adds u/(4N) LSB.
- Every window is a flop clocked by the divider's ``k4``, which runs beside the clock of the ``s4`` flops.
  A window therefore lasts exactly its count of DCO cycles at every corner, whatever the delay of the
  comparison that sets it.
- Every fine cell is mirrored from ``icopy``, the band DAC's copy of its selected current, so the fine LSB is
  a fixed share of the band current (0.254 % a unit) and follows the ring's gain from band to band.

Phase detector
--------------

The TDC samples on the rising edge of ``ref``, and every ``q`` bit holds its value until the next rising
edge.

==========  ============================================================
q bits      contents
==========  ============================================================
q7..q0      p7..p0, sampled at the reference edge
q8          p4, sampled τs after the reference edge (the split flop)
q12..q9     s3..s0
q16..q13    s43..s40
==========  ============================================================

A reference edge in slot i, between the rising edges of p(i) and p(i+1), reads p(i), p(i-1), p(i-2) and
p(i-3) high. In slots 0 to 3 the whole cycle is ``s4 + 1`` (modulo N), and in slots 4 to 7 it is ``s``,
because each copy is then half a cycle from its own edges. The lock point is τs before the rising edge of
``p4`` in state N/2, and τs is about T/16.

Phase loads
-----------

Every phase ``p(i)`` carries the same load: two ``sa_flop`` inputs (real or dummy), one divider clock input
(real on ``p0`` and ``p4``, a dummy elsewhere), a ``sky130_fd_sc_hd__clkbuf_16`` for the PHY's strobe
driver, and 50 fF of estimated wire. The dummy flop and divider inputs are placed inside ``tdc``.
