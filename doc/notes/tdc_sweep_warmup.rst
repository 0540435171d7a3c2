First edges of the TDC sweep
============================

The first ``tdc_sweep`` at ss (schematic) read 5 bad steps and no whole-cycle error. Ordered by the true
position, every bad step lay next to edge 0, 2 or 4 of the run, which each decoded one bin back (word 0aac0
where its neighbours read 0aac3, for example). The same positions read right when the sweep reached them
again, so the TDC's bins were in order and the first edges were not.

Those edges come within 3 ns of the start of the transient, while the divider and the flops leave their
operating point. The bench now runs eight reference edges before the 512 that it judges and leaves them out.
The 512 that follow still visit every position once. The rerun at ss read no bad step
(``doc/tdc_sweep.rst``).
