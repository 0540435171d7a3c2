Scaffold divider stuck at an unknown state
==========================================

In the same bring-up run, ``s4`` stayed unknown from the first rising edge of p4. The behavioural divider
counted on the first p0 edge, before the logic's reset had set the ratio, and ``s >= last`` with an unknown
ratio kept the state unknown for good. The counter now falls back to state 0 whenever the comparison is not
true, as the transistor counter must recover from any state, and the bench's reset now falls from high so that
the logic sees a real reset edge.
