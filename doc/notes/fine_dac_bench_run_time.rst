Fine DAC bench run time
=======================

The first fine_carry run (141 ns at a 6.25 ps step) did not finish within signoff's 30 minutes at tt. A
scratch run of the same deck showed that expanding the kit's subcircuits and parameters takes about 100 s for
this netlist, and that each reset repeats it, while the transient takes about 7 s per ns.

We set the codes in fine_dac with alter instead of alterparam and reset, so the netlist is parsed once, and
both benches use KLU, which cut the transient by a quarter. fine_carry also takes 12.5 ps steps, which moved
its charges by less than 2 aC in the scratch comparison and halved the time. fine_dac keeps 6.25 ps because
it times the window edges. At tt fine_dac now takes about 16 minutes and fine_carry about 12 on a shared machine.
