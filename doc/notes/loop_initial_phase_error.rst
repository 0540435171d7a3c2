Initial phase error of the transistor loop
==========================================

The loop bench aims the first closed-loop reference edge half a DCO cycle after the lock point, but in the
first CI run at tt the logic read θ = 24 (0.75 of a cycle, in units of T/32) on the first closed edges, and
the loop pulled in 0.75 of a cycle. Before the loop was closed the p0 edge led the bench's reference node by
92 ps. In tracking it led by about 400 ps, so the edge sat about 0.25 T (310 ps) from where the bench meant
it to be.

Cause: the bench placed the start of its 50 Ω source's edge. It left out the source's own half edge (50 ps),
the kit clock buffer in front of ``ref``, the TDC's clock buffer and the flops' sampling point, about 300 ps
at tt in all.

Fix: the first reference edge still comes two reference cycles before the loop is closed, with the loop open.
The control script stops 3 ns after it, measures the time from the source's start to the mid-swing of the
TDC's clock ``ck``, and moves the source earlier by that delay and by the flops' sampling offset (30 ps, from
the sa_flop bench at tt). The move is made while the source is high, so it makes no extra edge. In the loop
bench at tt (``signoff sim signoff/plevane.toml loop --corner tt``, schematic) the delay read 269 ps and the
logic read θ = 16, half a cycle, on the closing edge.

A first try named the delay ``dref`` in the control script. ngspice took that for the event vector of the
bridge node ``dref`` (the logic's copy of ``ref``) and printed ``0 0 1 1``. The name is now ``refdelay``, and
the bench fails when a reported value has more than one number.
