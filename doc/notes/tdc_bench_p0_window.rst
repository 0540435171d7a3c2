TDC bench calibration windows
=============================

After the TDC was made smaller, the ``tdc`` bench at ff stopped with "edge 0 landed at 0.45 T/32, not 1"
(schematic). The bench finds the delays of p0 and of the TDC's clock from the fraction of a window in which
each is low, which assumes that the signal rises once and does not fall inside the window. The clock's
window ran from 2.55 to 3.2 ns, and at ff the clock now falls just before 3.2 ns, so about 22 ps of its low
tail counted as delay (ck_delay read 190 ps against 168 ps in the second run) and every reference edge
landed 0.55 T/32 early. The clock's window now ends at 2.95 ns, before the reference falls, and p0's at
2.6 ns, before p0 falls, at every corner.
