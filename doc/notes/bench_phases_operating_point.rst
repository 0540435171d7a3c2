Operating points of the phases session at ff
============================================

The phases bench runs its anchors and its divider cycle in one ngspice session, and each run solves its
own operating point. At tt each took 5 to 7 s. At ff (-40 °C, 1.89 V) each took about a minute, which
put the bench near 6 CPU-minutes a run.

What the runs showed
--------------------

- In the first session at ff, every operating point failed Newton's method and dynamic gmin stepping
  and was finished by true gmin stepping: 3,488 of the session's 15,567 iterations and 188 of its 344 s
  of analysis went into three operating points.
- Holding all eight ring nodes instead of one pair changed nothing at ff (58 s against some 63 s).
- A first version also took the DAC currents in the session, as operating points with the ring disabled.
  At ff each of them went to true gmin stepping as well, and four points took 6 minutes before we stopped
  the run. With en low the ring's stage supplies lose their last path to a rail.

Cause
-----

Nodes that only leakage holds. div_tspc2 holds its output q on its own capacitance while its clock is
low, and with the ring held p0 is low: without a hold q sat at 1.16 V in the solution. Series stacks of
off devices in the divider's flops and the fine DAC's decoders leave more such nodes at 0.3 to 1.4 V. At
27 °C their leakage makes the matrix well enough conditioned for Newton's method, at -40 °C it does not.

We measured one operating point (``tran 1p 2p``, stopped at the first step) on the session's own deck at
ff, in pipe mode with signoff's ngspice init file and one thread:

=====================================================  ========  ==========  ============================
deck                                                   CPU       iterations  path
=====================================================  ========  ==========  ============================
every ring node held                                   58.4 s    1,077       true gmin stepping
and q held low                                         20.1 s    322         dynamic gmin stepping
and no first Newton pass (``.options noopiter``)       13.0 s    221         dynamic gmin stepping
every ring node held, ``rshunt=1e12`` instead of q     22.1 s    442         dynamic gmin stepping
=====================================================  ========  ==========  ============================

At tt the deck with q held converged without gmin stepping in 4.9 s (55 iterations), and with
``noopiter`` took 6.9 s (105 iterations).

Fix
---

- The session holds every ring node, with an edge entering stage 3 (r0 to r3 low, r4 to r7 high), and
  div_tspc2's q low through the operating point, and starts every operating point with gmin stepping.
  That costs some 2 s an operating point at tt and saves some 7 s at ff. A shunt on every node was not
  taken, because it adds conductance that the circuit does not have.
- The DAC currents are no longer taken at DC. Codes are compared by their nominal currents, read from
  the band DAC's unit sources and the fine DAC's unit share, and the anchors measure the rest
  (``doc/notes/bench_run_time.rst``).

In the bench's own runs at ff without mismatch (``signoff sim`` on the machine loaded by seven to nine
other simulations), an operating point took 18.6 s of analysis with the fix (two in 37 s) against 65 s
before (three in 195 s).
