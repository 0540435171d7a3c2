Divider bench phase edges
=========================

The first divider run at tt drove p0 and p4 from a ``sky130_fd_sc_hd__clkbuf_4`` into the 60 fF phase load.
Its edges took 174 ps from 20 to 80 %, and p0 to d2 alone took 173 ps, so the bench printed
``s_settle_ps`` = 416 and ``f_max_ghz`` = 1.0 for a divider that was not the limit. The phase driver is
now a ``sky130_fd_sc_hd__clkbuf_16``, which gives 53 ps edges at tt, close to what ``phase_buf`` is meant
to deliver. The inverting p4 path ran 48 ps early at tt and 73 ps early at ss, and a 12 fF trim capacitor
on its first stage brings it within 15 ps of half a cycle at every corner.
