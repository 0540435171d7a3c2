Ring starve diode headroom
==========================

The first starve diode was a ``sky130_fd_pr__pfet_01v8`` of W = 50 um and L = 0.3 um. Its threshold at this
length is about 0.95 V, so at 0.5 mA and tt the diode needed Vsg = 1.22 V and ``istarve`` sat at 0.58 V. That
is below the 0.6 V that the DACs need at their output, before the slow corner and the top band are counted.
A DC sweep of the diode alone showed it (0.1 to 0.8 mA at tt, outside the testbenches).

The diode, the P starve devices, the vbn mirror and the decap are now ``sky130_fd_pr__pfet_01v8_lvt`` at
L = 0.7 um, twice that device's minimum length. At 0.5 mA the diode sits at 1.006 V at tt and 0.950 V at ss,
and at 0.75 mA at ss it still sits at 0.863 V.
