div_mod68 clock to s
====================

The first counter used pass-gate flops clocked by d2n and its inverse. In a scratch run at tt and
800 MHz, s settled 387 ps after p0, of which 146 ps was p0 to d2, 64 ps the d2n inverter and 175 ps the
flop, whose slave waited for the third clock inverter. Pass-gate latches also race through at the
counter's inactive edge, where d already holds the next count, for as long as the two clocks overlap.

We changed the counter flops to C2MOS, which tolerates the overlap, and clocked them with cp = d2n and
cn = d2 straight from the port. The d2 driver in ``div_tspc2`` grew to 1.68/3.36 um and the slave NMOS
stack to 1.26 um. s now settles in 332 ps at tt and 438 ps at ss against the 525 ps limit (divider bench,
schematic).
