Scaffold DCO phase integrator started from its DC solution
==========================================================

The first run of the behavioural loop (``loop_scaffold`` at tt) ran the DCO near 2 GHz. The phase integrator,
a current into 1 pF with a 1 TΩ leak, sat at its DC solution of about -4e8 cycles, so the simulator's relative
tolerance allowed errors of thousands of cycles. The integrator now starts from ``.ic v(xdco.phase)=0`` and
holds only the excess phase over f0·t, which stays within a few cycles.
