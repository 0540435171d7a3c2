* UNIT CELL
* The source always conducts, and the switch pair steers its current to iout or to VDD, so nfine and the
* source's drain see almost no step when the cell toggles.
.subckt dco_fine_dac_unit nfine on off iout VDD VSS
xsrc tail nfine VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16.7 ad=0.174 as=0.174 pd=1.78 ps=1.78      ; same W/L as the nfine diode's devices
xout iout on tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; minimum, tail near 1 fF
xdump VDD off tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwtail tail VSS 0.5f

.ends dco_fine_dac_unit

* TRIM CELL
* An eighth of a unit at the unit's overdrive. The kit's models end at L = 20 um, so the source is a stack
* of five devices, 93.5 um in all.
.subckt dco_fine_dac_trim nfine on off iout VDD VSS
xsrc1 tail nfine t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc2 t1 nfine t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc3 t2 nfine t3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc4 t3 nfine t4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc5 t4 nfine VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout iout on tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump VDD off tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwtail tail VSS 0.5f
cwt1 t1 VSS 0.5f
cwt2 t2 VSS 0.5f
cwt3 t3 VSS 0.5f
cwt4 t4 VSS 0.5f

.ends dco_fine_dac_trim

* QUARTER CELL
* A stack of twenty trim devices gives a quarter of a trim cell.
.subckt dco_fine_dac_quarter nfine on off iout VDD VSS
xsrc1 tail nfine t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc2 t1 nfine t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc3 t2 nfine t3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc4 t3 nfine t4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc5 t4 nfine t5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc6 t5 nfine t6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc7 t6 nfine t7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc8 t7 nfine t8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc9 t8 nfine t9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc10 t9 nfine t10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc11 t10 nfine t11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc12 t11 nfine t12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc13 t12 nfine t13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc14 t13 nfine t14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc15 t14 nfine t15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc16 t15 nfine t16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc17 t16 nfine t17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc18 t17 nfine t18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc19 t18 nfine t19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc20 t19 nfine VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout iout on tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump VDD off tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwtail tail VSS 0.5f
cwt1 t1 VSS 0.5f
cwt2 t2 VSS 0.5f
cwt3 t3 VSS 0.5f
cwt4 t4 VSS 0.5f
cwt5 t5 VSS 0.5f
cwt6 t6 VSS 0.5f
cwt7 t7 VSS 0.5f
cwt8 t8 VSS 0.5f
cwt9 t9 VSS 0.5f
cwt10 t10 VSS 0.5f
cwt11 t11 VSS 0.5f
cwt12 t12 VSS 0.5f
cwt13 t13 VSS 0.5f
cwt14 t14 VSS 0.5f
cwt15 t15 VSS 0.5f
cwt16 t16 VSS 0.5f
cwt17 t17 VSS 0.5f
cwt18 t18 VSS 0.5f
cwt19 t19 VSS 0.5f

.ends dco_fine_dac_quarter

* CODE LATCH
* d reaches q through the pass gate while lt is high. The feedback inverter is clocked off while the gate is
* open, so the driver never fights it, and holds q while lt is low.
.subckt dco_fine_dac_latch d q qb lt ltb VDD VSS
xpassn d lt q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp d ltb q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdpa hp qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdpb q lt hp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdnb q ltb hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdna hn qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwhp hp VSS 0.5f
cwhn hn VSS 0.5f

.ends dco_fine_dac_latch

* DECREMENTER
* d = x - 1, from the code inputs before their latches, so the latches hold both polarities of the last
* state of each window. x = 0 gives all ones, which no window reaches before the load.
.subckt dco_fine_dac_dec x3 x2 x1 x0 d3 d2 d1 d0 VDD VSS
* d0 is the complement of x0
xi0p d0 x0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n d0 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p xb1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n xb1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p xb2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n xb2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p xb3 x3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n xb3 x3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* d1 = !(x1 !x0 + !x1 x0)
xd1na d1 x1 d1s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1nb d1s1 d0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1nc d1 xb1 d1s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1nd d1s2 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1pa d1t x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1pb d1t d0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1pc d1 xb1 d1t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1pd d1 x0 d1t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* borrows
xn10pa v10 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn10pb n10 x0 v10 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn10na n10 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn10nb n10 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo10p o10 n10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo10n o10 n10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn210pa v210 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn210pb w210 x1 v210 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn210pc n210 x0 w210 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn210na n210 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn210nb n210 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn210nc n210 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo210p o210 n210 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo210n o210 n210 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* d2 = !(x2 n10 + !x2 !n10), d3 the same with n210
xd2na d2 x2 d2s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2nb d2s1 n10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2nc d2 xb2 d2s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2nd d2s2 o10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2pa d2t x2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2pb d2t n10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2pc d2 xb2 d2t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2pd d2 o10 d2t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3na d3 x3 d3s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3nb d3s1 n210 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3nc d3 xb3 d3s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3nd d3s2 o210 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3pa d3t x3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3pb d3t n210 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3pc d3 xb3 d3t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3pd d3 o210 d3t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE ESTIMATES
cwxb1 xb1 VSS 1f
cwxb2 xb2 VSS 1f
cwxb3 xb3 VSS 1f
cwn10 n10 VSS 1f
cwo10 o10 VSS 1f
cwn210 n210 VSS 1f
cwo210 o210 VSS 1f
cwd1s1 d1s1 VSS 0.5f
cwd1s2 d1s2 VSS 0.5f
cwd1t d1t VSS 0.5f
cwd2s1 d2s1 VSS 0.5f
cwd2s2 d2s2 VSS 0.5f
cwd2t d2t VSS 0.5f
cwd3s1 d3s1 VSS 0.5f
cwd3s2 d3s2 VSS 0.5f
cwd3t d3t VSS 0.5f
cwv10 v10 VSS 0.5f
cwv210 v210 VSS 0.5f
cww210 w210 VSS 0.5f

.ends dco_fine_dac_dec

* WINDOW
* The window turns on at the load when its count is not 0 (nz), and off at the clock edge that follows
* the state d = count - 1, so it lasts exactly its count of states from state 0. Each edge passes the
* equality gates and one flop, well inside a state at the slow corner. The flop is a master-slave
* pass-gate flop on the rising edge of ck, and its outputs run from vhi, so a window can drive its switches
* with a lower swing.
.subckt dco_fine_dac_window st3 st2 st1 st0 sb3 sb2 sb1 sb0 d3 d2 d1 d0 db3 db2 db1 db0 nz lt ltb ck ckn vhi on off VDD VSS
* EQUALITY
xe0an st0 d0 e0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0ap st0 db0 e0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0bn sb0 db0 e0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0bp sb0 d0 e0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1an st1 d1 e1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1ap st1 db1 e1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1bn sb1 db1 e1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1bp sb1 d1 e1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2an st2 d2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2ap st2 db2 e2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2bn sb2 db2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2bp sb2 d2 e2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3an st3 d3 e3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3ap st3 db3 e3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3bn sb3 db3 e3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3bp sb3 d3 e3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1pa h1 e3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1pb h1 e2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1na h1 e3 g1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xh1nb g1 e2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xh0pa h0 e1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0pb h0 e0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0na h0 e1 g0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xh0nb g0 e0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlastpa k1 h1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlastpb last h0 k1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlastna last h1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlastnb last h0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NEXT STATE
* stay = w and not last, with b the complement of w from the flop's slave
xstaypa k2 b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xstaypb stay last k2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xstayna stay b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstaynb stay last VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselan nz lt dnext VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselap nz ltb dnext VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselbn stay ltb dnext VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselbp stay lt dnext VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MASTER
xm1 dnext ckn a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 dnext ck a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 ab a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 ab a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 f1 ab VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 a ckn f1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 a ck f2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 f2 ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE
xm9 ab ck b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 ab ckn b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 bb b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12 bb b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 f3 bb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 b ck f3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 b ckn f4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 f4 bb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
xm17 on b vhi VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm18 on b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 off bb vhi VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm20 off bb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwe0 e0 VSS 1f
cwe1 e1 VSS 1f
cwe2 e2 VSS 1f
cwe3 e3 VSS 1f
cwh0 h0 VSS 1f
cwh1 h1 VSS 1f
cwlast last VSS 1f
cwstay stay VSS 1f
cwdnext dnext VSS 1f
cwa a VSS 1f
cwab ab VSS 1f
cwb b VSS 1f
cwbb bb VSS 1f
cwg0 g0 VSS 0.5f
cwg1 g1 VSS 0.5f
cwk1 k1 VSS 0.5f
cwk2 k2 VSS 0.5f
cwf1 f1 VSS 0.5f
cwf2 f2 VSS 0.5f
cwf3 f3 VSS 0.5f
cwf4 f4 VSS 0.5f

.ends dco_fine_dac_window

* NAND4 and NAND5 for the count-not-zero flags
.subckt dco_fine_dac_nand4 a b c d y VDD VSS
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd y d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a r1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb r1 b r2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc r2 c r3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd r3 d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE ESTIMATES
cwr1 r1 VSS 0.5f
cwr2 r2 VSS 0.5f
cwr3 r3 VSS 0.5f

.ends dco_fine_dac_nand4
.subckt dco_fine_dac_nand5 a b c d e y VDD VSS
xpa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd y d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe y e VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a r1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb r1 b r2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc r2 c r3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd r3 d r4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne r4 e VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cwr1 r1 VSS 0.5f
cwr2 r2 VSS 0.5f
cwr3 r3 VSS 0.5f
cwr4 r4 VSS 0.5f

.ends dco_fine_dac_nand5

.subckt dco_fine_dac VDD VSS icopy ld ck th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 m3 m2 m1 m0 j4 j3 j2 j1 j0 u4 u3 u2 u1 u0 s3 s2 s1 s0 iout

* COPY MIRROR
* icopy carries a sixteenth of the band current. The PMOS mirror gives the nfine diode of eight unit devices
* 0.325 of it, so a unit is 0.254 % of the band current whatever the process, bias or band. The mirror runs
* at a low overdrive, because nfine reaches 1.4 V at the top band and leaves its output 0.3 V of headroom.
xpcopy icopy icopy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpmirror nfine icopy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=2 m=5 mult=5 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnfine nfine nfine VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16.7 m=8 mult=8 ad=0.174 as=0.174 pd=1.78 ps=1.78

* SWITCH RAIL
* The trim and quarter switches are driven from 0 to nsw, so both stay saturated and hold the tail at one
* voltage in either state. nsw is a unit device at about 1.5 times the unit current, which puts the tail a
* little above the sources' saturation voltage at every band.
xpsw nsw icopy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsw nsw nsw VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcsw VSS nsw VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; 0.85 pF against the drivers' gate charge

* LATCH CLOCKS
* lt and ltb each carry the pass gates and keepers of 47 latches and the window selects, about 130 fF
* with wire. Both edges must land within 0.2 ns at the slow corner, because the window flops read lt.
xltbn ltb ld VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94      ; 6 fF on ld
xltbp ltb ld VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xltn lt ltb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xltp lt ltb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
clt lt VSS 30f      ; wire along the latches
cltb ltb VSS 30f

* WINDOW CLOCK
xcknn ckn ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcknp ckn ck VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CODE LATCHES
xlth30 th30 ton30 toff30 lt ltb VDD VSS dco_fine_dac_latch
xlth29 th29 ton29 toff29 lt ltb VDD VSS dco_fine_dac_latch
xlth28 th28 ton28 toff28 lt ltb VDD VSS dco_fine_dac_latch
xlth27 th27 ton27 toff27 lt ltb VDD VSS dco_fine_dac_latch
xlth26 th26 ton26 toff26 lt ltb VDD VSS dco_fine_dac_latch
xlth25 th25 ton25 toff25 lt ltb VDD VSS dco_fine_dac_latch
xlth24 th24 ton24 toff24 lt ltb VDD VSS dco_fine_dac_latch
xlth23 th23 ton23 toff23 lt ltb VDD VSS dco_fine_dac_latch
xlth22 th22 ton22 toff22 lt ltb VDD VSS dco_fine_dac_latch
xlth21 th21 ton21 toff21 lt ltb VDD VSS dco_fine_dac_latch
xlth20 th20 ton20 toff20 lt ltb VDD VSS dco_fine_dac_latch
xlth19 th19 ton19 toff19 lt ltb VDD VSS dco_fine_dac_latch
xlth18 th18 ton18 toff18 lt ltb VDD VSS dco_fine_dac_latch
xlth17 th17 ton17 toff17 lt ltb VDD VSS dco_fine_dac_latch
xlth16 th16 ton16 toff16 lt ltb VDD VSS dco_fine_dac_latch
xlth15 th15 ton15 toff15 lt ltb VDD VSS dco_fine_dac_latch
xlth14 th14 ton14 toff14 lt ltb VDD VSS dco_fine_dac_latch
xlth13 th13 ton13 toff13 lt ltb VDD VSS dco_fine_dac_latch
xlth12 th12 ton12 toff12 lt ltb VDD VSS dco_fine_dac_latch
xlth11 th11 ton11 toff11 lt ltb VDD VSS dco_fine_dac_latch
xlth10 th10 ton10 toff10 lt ltb VDD VSS dco_fine_dac_latch
xlth9 th9 ton9 toff9 lt ltb VDD VSS dco_fine_dac_latch
xlth8 th8 ton8 toff8 lt ltb VDD VSS dco_fine_dac_latch
xlth7 th7 ton7 toff7 lt ltb VDD VSS dco_fine_dac_latch
xlth6 th6 ton6 toff6 lt ltb VDD VSS dco_fine_dac_latch
xlth5 th5 ton5 toff5 lt ltb VDD VSS dco_fine_dac_latch
xlth4 th4 ton4 toff4 lt ltb VDD VSS dco_fine_dac_latch
xlth3 th3 ton3 toff3 lt ltb VDD VSS dco_fine_dac_latch
xlth2 th2 ton2 toff2 lt ltb VDD VSS dco_fine_dac_latch
xlth1 th1 ton1 toff1 lt ltb VDD VSS dco_fine_dac_latch
xlth0 th0 ton0 toff0 lt ltb VDD VSS dco_fine_dac_latch

* WINDOW CODES
* The latches hold each window's last state d = count - 1. Trim A's count is trim B's plus j0, so its
* last state is j >> 1 when j0 is set and trim B's otherwise.
xdecm m3 m2 m1 m0 mdec3 mdec2 mdec1 mdec0 VDD VSS dco_fine_dac_dec
xdecj j4 j3 j2 j1 bdec3 bdec2 bdec1 bdec0 VDD VSS dco_fine_dac_dec
xdecu u3 u2 u1 u0 udec3 udec2 udec1 udec0 VDD VSS dco_fine_dac_dec
xj0bp j0b j0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xj0bn j0b j0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec0an j1 j0 adec0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec0ap j1 j0b adec0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec0bn bdec0 j0b adec0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec0bp bdec0 j0 adec0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec1an j2 j0 adec1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec1ap j2 j0b adec1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec1bn bdec1 j0b adec1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec1bp bdec1 j0 adec1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec2an j3 j0 adec2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec2ap j3 j0b adec2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec2bn bdec2 j0b adec2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec2bp bdec2 j0 adec2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec3an j4 j0 adec3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec3ap j4 j0b adec3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec3bn bdec3 j0b adec3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xadec3bp bdec3 j0 adec3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp3 mdec3 pd3 pdb3 lt ltb VDD VSS dco_fine_dac_latch
xlp2 mdec2 pd2 pdb2 lt ltb VDD VSS dco_fine_dac_latch
xlp1 mdec1 pd1 pdb1 lt ltb VDD VSS dco_fine_dac_latch
xlp0 mdec0 pd0 pdb0 lt ltb VDD VSS dco_fine_dac_latch
xla3 adec3 ad3 adb3 lt ltb VDD VSS dco_fine_dac_latch
xla2 adec2 ad2 adb2 lt ltb VDD VSS dco_fine_dac_latch
xla1 adec1 ad1 adb1 lt ltb VDD VSS dco_fine_dac_latch
xla0 adec0 ad0 adb0 lt ltb VDD VSS dco_fine_dac_latch
xlb3 bdec3 bd3 bdb3 lt ltb VDD VSS dco_fine_dac_latch
xlb2 bdec2 bd2 bdb2 lt ltb VDD VSS dco_fine_dac_latch
xlb1 bdec1 bd1 bdb1 lt ltb VDD VSS dco_fine_dac_latch
xlb0 bdec0 bd0 bdb0 lt ltb VDD VSS dco_fine_dac_latch
xlq3 udec3 qd3 qdb3 lt ltb VDD VSS dco_fine_dac_latch
xlq2 udec2 qd2 qdb2 lt ltb VDD VSS dco_fine_dac_latch
xlq1 udec1 qd1 qdb1 lt ltb VDD VSS dco_fine_dac_latch
xlq0 udec0 qd0 qdb0 lt ltb VDD VSS dco_fine_dac_latch

* COUNT NOT ZERO
* A count of 0 leaves d all ones. Trim A and the quarter cell also reach all ones at a count of 16,
* which j0 and u4 tell apart. The flags are taken ahead of the latches, because the window flops read
* them in the load state itself, before the latches have passed the new code.
xu4bp u4b u4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4bn u4b u4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnzp mdec3 mdec2 mdec1 mdec0 pnz VDD VSS dco_fine_dac_nand4
xnza adec3 adec2 adec1 adec0 j0b anz VDD VSS dco_fine_dac_nand5
xnzb bdec3 bdec2 bdec1 bdec0 bnz VDD VSS dco_fine_dac_nand4
xnzq udec3 udec2 udec1 udec0 u4b qnz VDD VSS dco_fine_dac_nand5

* STATE
* s4 is buffered in both polarities, so the divider sees four small inverters on its s4 outputs
xsb0p sb0 s0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb0n sb0 s0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst0p st0 sb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst0n st0 sb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb1p sb1 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb1n sb1 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst1p st1 sb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst1n st1 sb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb2p sb2 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb2n sb2 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst2p st2 sb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst2n st2 sb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb3p sb3 s3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb3n sb3 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst3p st3 sb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xst3n st3 sb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WINDOWS
* Each window is registered on ck, so it lasts exactly its count of DCO cycles, from state 0 after the
* load. The PWM window never reaches state N-1, where the thermometer changes.
xwp st3 st2 st1 st0 sb3 sb2 sb1 sb0 pd3 pd2 pd1 pd0 pdb3 pdb2 pdb1 pdb0 pnz lt ltb ck ckn VDD pon poff VDD VSS dco_fine_dac_window
xwa st3 st2 st1 st0 sb3 sb2 sb1 sb0 ad3 ad2 ad1 ad0 adb3 adb2 adb1 adb0 anz lt ltb ck ckn nsw aon aoff VDD VSS dco_fine_dac_window
xwb st3 st2 st1 st0 sb3 sb2 sb1 sb0 bd3 bd2 bd1 bd0 bdb3 bdb2 bdb1 bdb0 bnz lt ltb ck ckn nsw bon boff VDD VSS dco_fine_dac_window
xwq st3 st2 st1 st0 sb3 sb2 sb1 sb0 qd3 qd2 qd1 qd0 qdb3 qdb2 qdb1 qdb0 qnz lt ltb ck ckn nsw qon qoff VDD VSS dco_fine_dac_window

* CURRENT CELLS
xth30 nfine ton30 toff30 iout VDD VSS dco_fine_dac_unit
xth29 nfine ton29 toff29 iout VDD VSS dco_fine_dac_unit
xth28 nfine ton28 toff28 iout VDD VSS dco_fine_dac_unit
xth27 nfine ton27 toff27 iout VDD VSS dco_fine_dac_unit
xth26 nfine ton26 toff26 iout VDD VSS dco_fine_dac_unit
xth25 nfine ton25 toff25 iout VDD VSS dco_fine_dac_unit
xth24 nfine ton24 toff24 iout VDD VSS dco_fine_dac_unit
xth23 nfine ton23 toff23 iout VDD VSS dco_fine_dac_unit
xth22 nfine ton22 toff22 iout VDD VSS dco_fine_dac_unit
xth21 nfine ton21 toff21 iout VDD VSS dco_fine_dac_unit
xth20 nfine ton20 toff20 iout VDD VSS dco_fine_dac_unit
xth19 nfine ton19 toff19 iout VDD VSS dco_fine_dac_unit
xth18 nfine ton18 toff18 iout VDD VSS dco_fine_dac_unit
xth17 nfine ton17 toff17 iout VDD VSS dco_fine_dac_unit
xth16 nfine ton16 toff16 iout VDD VSS dco_fine_dac_unit
xth15 nfine ton15 toff15 iout VDD VSS dco_fine_dac_unit
xth14 nfine ton14 toff14 iout VDD VSS dco_fine_dac_unit
xth13 nfine ton13 toff13 iout VDD VSS dco_fine_dac_unit
xth12 nfine ton12 toff12 iout VDD VSS dco_fine_dac_unit
xth11 nfine ton11 toff11 iout VDD VSS dco_fine_dac_unit
xth10 nfine ton10 toff10 iout VDD VSS dco_fine_dac_unit
xth9 nfine ton9 toff9 iout VDD VSS dco_fine_dac_unit
xth8 nfine ton8 toff8 iout VDD VSS dco_fine_dac_unit
xth7 nfine ton7 toff7 iout VDD VSS dco_fine_dac_unit
xth6 nfine ton6 toff6 iout VDD VSS dco_fine_dac_unit
xth5 nfine ton5 toff5 iout VDD VSS dco_fine_dac_unit
xth4 nfine ton4 toff4 iout VDD VSS dco_fine_dac_unit
xth3 nfine ton3 toff3 iout VDD VSS dco_fine_dac_unit
xth2 nfine ton2 toff2 iout VDD VSS dco_fine_dac_unit
xth1 nfine ton1 toff1 iout VDD VSS dco_fine_dac_unit
xth0 nfine ton0 toff0 iout VDD VSS dco_fine_dac_unit
xpwm nfine pon poff iout VDD VSS dco_fine_dac_unit
xtrima nfine aon aoff iout VDD VSS dco_fine_dac_trim
xtrimb nfine bon boff iout VDD VSS dco_fine_dac_trim
xquarter nfine qon qoff iout VDD VSS dco_fine_dac_quarter
ciout iout VSS 30f      ; wire along 35 cells

* WIRE ESTIMATES
* nfine runs along the 35 cells, ckn and the buffered state along the four windows
cnfine nfine VSS 30f
cnsw nsw VSS 10f
cckn ckn VSS 10f
cst0 st0 VSS 10f
cst1 st1 VSS 10f
cst2 st2 VSS 10f
cst3 st3 VSS 10f
csb0 sb0 VSS 10f
csb1 sb1 VSS 10f
csb2 sb2 VSS 10f
csb3 sb3 VSS 10f
* each latch to its cell or window
cton30 ton30 VSS 2f
cton29 ton29 VSS 2f
cton28 ton28 VSS 2f
cton27 ton27 VSS 2f
cton26 ton26 VSS 2f
cton25 ton25 VSS 2f
cton24 ton24 VSS 2f
cton23 ton23 VSS 2f
cton22 ton22 VSS 2f
cton21 ton21 VSS 2f
cton20 ton20 VSS 2f
cton19 ton19 VSS 2f
cton18 ton18 VSS 2f
cton17 ton17 VSS 2f
cton16 ton16 VSS 2f
cton15 ton15 VSS 2f
cton14 ton14 VSS 2f
cton13 ton13 VSS 2f
cton12 ton12 VSS 2f
cton11 ton11 VSS 2f
cton10 ton10 VSS 2f
cton9 ton9 VSS 2f
cton8 ton8 VSS 2f
cton7 ton7 VSS 2f
cton6 ton6 VSS 2f
cton5 ton5 VSS 2f
cton4 ton4 VSS 2f
cton3 ton3 VSS 2f
cton2 ton2 VSS 2f
cton1 ton1 VSS 2f
cton0 ton0 VSS 2f
ctoff30 toff30 VSS 2f
ctoff29 toff29 VSS 2f
ctoff28 toff28 VSS 2f
ctoff27 toff27 VSS 2f
ctoff26 toff26 VSS 2f
ctoff25 toff25 VSS 2f
ctoff24 toff24 VSS 2f
ctoff23 toff23 VSS 2f
ctoff22 toff22 VSS 2f
ctoff21 toff21 VSS 2f
ctoff20 toff20 VSS 2f
ctoff19 toff19 VSS 2f
ctoff18 toff18 VSS 2f
ctoff17 toff17 VSS 2f
ctoff16 toff16 VSS 2f
ctoff15 toff15 VSS 2f
ctoff14 toff14 VSS 2f
ctoff13 toff13 VSS 2f
ctoff12 toff12 VSS 2f
ctoff11 toff11 VSS 2f
ctoff10 toff10 VSS 2f
ctoff9 toff9 VSS 2f
ctoff8 toff8 VSS 2f
ctoff7 toff7 VSS 2f
ctoff6 toff6 VSS 2f
ctoff5 toff5 VSS 2f
ctoff4 toff4 VSS 2f
ctoff3 toff3 VSS 2f
ctoff2 toff2 VSS 2f
ctoff1 toff1 VSS 2f
ctoff0 toff0 VSS 2f
cpd3 pd3 VSS 2f
cpd2 pd2 VSS 2f
cpd1 pd1 VSS 2f
cpd0 pd0 VSS 2f
cpdb3 pdb3 VSS 2f
cpdb2 pdb2 VSS 2f
cpdb1 pdb1 VSS 2f
cpdb0 pdb0 VSS 2f
cad3 ad3 VSS 2f
cad2 ad2 VSS 2f
cad1 ad1 VSS 2f
cad0 ad0 VSS 2f
cadb3 adb3 VSS 2f
cadb2 adb2 VSS 2f
cadb1 adb1 VSS 2f
cadb0 adb0 VSS 2f
cbd3 bd3 VSS 2f
cbd2 bd2 VSS 2f
cbd1 bd1 VSS 2f
cbd0 bd0 VSS 2f
cbdb3 bdb3 VSS 2f
cbdb2 bdb2 VSS 2f
cbdb1 bdb1 VSS 2f
cbdb0 bdb0 VSS 2f
cqd3 qd3 VSS 2f
cqd2 qd2 VSS 2f
cqd1 qd1 VSS 2f
cqd0 qd0 VSS 2f
cqdb3 qdb3 VSS 2f
cqdb2 qdb2 VSS 2f
cqdb1 qdb1 VSS 2f
cqdb0 qdb0 VSS 2f
* decrementers to their latches and flags, windows to their cells
cmdec3 mdec3 VSS 2f
cmdec2 mdec2 VSS 2f
cmdec1 mdec1 VSS 2f
cmdec0 mdec0 VSS 2f
cadec3 adec3 VSS 2f
cadec2 adec2 VSS 2f
cadec1 adec1 VSS 2f
cadec0 adec0 VSS 2f
cbdec3 bdec3 VSS 2f
cbdec2 bdec2 VSS 2f
cbdec1 bdec1 VSS 2f
cbdec0 bdec0 VSS 2f
cudec3 udec3 VSS 2f
cudec2 udec2 VSS 2f
cudec1 udec1 VSS 2f
cudec0 udec0 VSS 2f
cpnz pnz VSS 2f
canz anz VSS 2f
cbnz bnz VSS 2f
cqnz qnz VSS 2f
cpon pon VSS 2f
cpoff poff VSS 2f
caon aon VSS 2f
caoff aoff VSS 2f
cbon bon VSS 2f
cboff boff VSS 2f
cqon qon VSS 2f
cqoff qoff VSS 2f
cj0b j0b VSS 1f
cu4b u4b VSS 1f

.ends dco_fine_dac
