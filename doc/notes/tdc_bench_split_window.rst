tdc testbench split clock window
================================

The first ``tdc`` run at ss printed tau_s_ps = 54.8 where a short transient of the same circuit showed
97 ps. Each clock window opened when the reference edge left its source, and at ss the split clock of the
previous edge was still high there, so the crossing count came out early for every edge after the first.
The windows now open 150 ps later, after that split clock has fallen at every corner. The same run read
one wrong split bit at position 29/32, in slot 7 where the decode ignores it, because p4 falls there. The
check now compares only the bits that the decode reads.
