Bias filter bypass too weak
===========================

The first bypass switch was a transmission gate of 1 um NMOS and 2 um PMOS. With both ends near 1 V the NMOS
suffers body effect and the PMOS has little overdrive, and the drop across the pair during settling showed
about 16 kOhm. The ``bias`` testbench at tt printed ``t_settle_us`` = 1.06 against 1.17 us for ready, and nbias was
still 1.3 mV short of the core's node when the bypass opened. A DC run of single devices gave 18 kOhm um at
tt and 10 to 15 kOhm um at ss and ff, so each half is now 8 um wide. The same testbench gives 0.55 us at tt
and a step of -0.18 mV when the bypass opens.
