.subckt phy_load VDD VSS a
* GATE CAPACITORS
* The PHY's strobe driver (sky130_fd_sc_hd__clkbuf_16) takes its input on 4 um of HVT PMOS and 1.68 um of
* NMOS gate. Both widths are scaled by 1.123 for the Miller charge of its first inverter, whose output
* swings against the input, so that a full swing draws the pin's charge (phy_load bench). Drain, source
* and body sit on each device's own rail, so no node of the load switches.
xp VDD a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.49 l=0.15 ad=1.302 as=1.302 pd=9.56 ps=9.56
xn VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.56 ps=4.56
.ends phy_load
