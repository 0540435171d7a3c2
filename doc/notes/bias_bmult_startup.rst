Bias start-up stuck at ss and -40 C
===================================

The first start-up device injected current from the PMOS gate node ``pg`` into the NMOS gate node ``ng``. In
the ``bias`` testbench at ss and -40 C (``--at temp=-40``) it held ``pg`` at 0.62 V and ``ng`` at 0.63 V. With
the PMOS threshold of that corner, 1.09 V of source-gate voltage leaves both halves in subthreshold, and ready
never rose. The start-up device now pulls ``pg`` to VSS until ``ng`` turns its sense device on. The core then
starts at every corner and crossing that was run.

The crossing still misses the 1.5 us target for ready, because the beta multiplier's current falls at low
temperature and the slow process lowers it further. At ss and -40 C the testbench prints ``i_ref_ua`` = 2.96,
``t_settle_us`` = 1.53 and ``t_ready_us`` = 1.98. At ff and 125 C with 1.71 V it prints 6.94 uA, 0.49 us and
0.65 us. In scratch runs of the same deck with the kit's low resistance and capacitance at ss, and the high
ones at ff, ready comes at 0.71 us and 2.15 us. The official corners pair the slow process with 125 C, where
the two effects cancel, and stay within 4.94 to 5.07 uA.
