Slips that passed the logic bench
=================================

We ran ``tb/tb_plevane_ctrl.sv`` (with ``+first``, which stops at the first failure) on 27 copies of
``rtl/``, each with one slip a designer could make: signs of the gain trim, the start code, the search
decision, the trim step, the tracking integral and the correlation; a factor of 2 in Ki, the search target
and the K window; counts off by one (lock, loss of lock, the time-out); a wrong table entry in the decode
and the fine map; a hop in the wrong direction or at the wrong threshold; the learned step unused; the
pull-in without boost or without doubled p; a gear-shift window with one sign change; the integrator
without its limit; the ring enabled before ready; refused writes landing; presets only in open loop.

21 failed and 6 passed: the gear-shift window with one sign change, p not doubled in the pull-in, the
learned step unused, lock after 31 reads, a hop threshold of 240 and the integrator without its limit.
Each of them changes behaviour only in ways that the closed-loop cases do not pin down, and the hop case
compared the learned step with a first estimate that happened to equal it. The bench now drives the gears
with injected TDC words and checks the integral limit, each gear-shift window, the step in and after the
pull-in and the lock count exactly, checks the hop's threshold, and moves the first estimate away while it
checks the step store. On the bench as delivered all 27 copies fail, the planted fault of
``tests/faults/gain_trim_sign.patch`` on its first calibration.
