Initial phase error of the transistor loop
==========================================

The loop bench aims the first closed-loop reference edge half a DCO cycle after the lock point, but the logic
read θ = 24 (0.75 of a cycle, in units of T/32) on the first closed edges of the loop bench at tt, and the
loop pulled in 0.75 of a cycle. Before the loop was closed the p0 edge led the bench's reference node by
92 ps. In tracking it led by about 400 ps, so the edge sat about 0.25 T (310 ps) from where the bench meant
it to be.

The bench places the edge of its 50 Ω source. It leaves out the source's own half edge (50 ps), the kit
clock buffer in front of ``ref`` and the TDC's clock buffer, and the flop's sampling point, about 300 ps at
tt in all. The fix is to measure the delay from the source to the TDC's clock in the same settling run and
subtract it. The loop run in CI therefore starts with 0.75 of a cycle of error instead of half a cycle.
