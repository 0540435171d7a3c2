.subckt tdc VDD VSS ref vbp vbn p0 p1 p2 p3 p4 p5 p6 p7 s3 s2 s1 s0 s43 s42 s41 s40
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0

* CLOCK BUFFER
* ck carries eight sense amplifier clocks (7 um of gate each), eight state flop clocks (2.7 um each)
* and 40 fF of wire. The buffer is scaled to this load so that ck keeps its delay from refb, which
* tau_s depends on.
xrefbp refb ref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefbn refb ref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckp ck refb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xckn ck refb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
cwck ck VSS 40f

* SPLIT DELAY
* Two starved inverters on the ring's own bias, the first limited by its PMOS starve device on a rising
* edge and the second by its NMOS one on a falling edge, as in a ring stage. Their starve devices have
* the ring's types and lengths and 0.32 of a ring stage's widths, so the delay follows the ring period
* over corners. They drive far less than a ring node's load, because a half-size copy of the whole stage
* delayed by T/6 even unloaded. tau_s is set by the load on rep1, which is its wire alone.
xr1ps r1p vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.7 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xr1pw rep1 refb r1p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1nw rep1 refb r1n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1ns r1n vbn VSS VSS sky130_fd_pr__nfet_01v8 w=15.4 l=1 nf=2 ad=2.233 as=4.466 pd=15.98 ps=31.96
xr2ps r2p vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.7 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xr2pw rep2 rep1 r2p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2nw rep2 rep1 r2n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2ns r2n vbn VSS VSS sky130_fd_pr__nfet_01v8 w=15.4 l=1 nf=2 ad=2.233 as=4.466 pd=15.98 ps=31.96
* split clock, scaled from xckp and xckn to one flop clock and 5 fF of wire
xcksp cks rep2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcksn cks rep2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwcks cks VSS 5f

* PHASE FLOPS
xq0 VDD VSS ck p0 q0 sa_flop
xq1 VDD VSS ck p1 q1 sa_flop
xq2 VDD VSS ck p2 q2 sa_flop
xq3 VDD VSS ck p3 q3 sa_flop
xq4 VDD VSS ck p4 q4 sa_flop
xq5 VDD VSS ck p5 q5 sa_flop
xq6 VDD VSS ck p6 q6 sa_flop
xq7 VDD VSS ck p7 q7 sa_flop
xq8 VDD VSS cks p4 q8 sa_flop

* STATE FLOPS
* The copy of the state that the decode reads is half a cycle from its own edges at the sampling
* instant, so a plain TSPC flop is enough here. The other copy may sample an edge and is ignored.
xq9 VDD VSS ck s0 q9 tdc_tspc
xq10 VDD VSS ck s1 q10 tdc_tspc
xq11 VDD VSS ck s2 q11 tdc_tspc
xq12 VDD VSS ck s3 q12 tdc_tspc
xq13 VDD VSS ck s40 q13 tdc_tspc
xq14 VDD VSS ck s41 q14 tdc_tspc
xq15 VDD VSS ck s42 q15 tdc_tspc
xq16 VDD VSS ck s43 q16 tdc_tspc

* DUMMY FLOP INPUTS
* p4 carries q4 and the split flop, so every other phase gets the input charge of a second sa_flop
* while ck is high. The dummies are gate capacitors with drain, source and body on their own rail, so
* no node of theirs switches, widened by 14 to 15 % for the Miller charge of the flop's inverter.
* Inverter dummies with bare outputs made ngspice take three times the Newton iterations at ff. The
* charge of a full swing matches the flop's d pin within 0.6 % at tt, ss and ff (tdc_dummies bench).
xdf0p VDD p0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.955 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49
xdf0n VSS p0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xdf0x VSS p0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdf1p VDD p1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.955 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49
xdf1n VSS p1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xdf1x VSS p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdf2p VDD p2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.955 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49
xdf2n VSS p2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xdf2x VSS p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdf3p VDD p3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.955 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49
xdf3n VSS p3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xdf3x VSS p3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdf5p VDD p5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.955 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49
xdf5n VSS p5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xdf5x VSS p5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdf6p VDD p6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.955 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49
xdf6n VSS p6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xdf6x VSS p6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdf7p VDD p7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.955 l=0.15 ad=0.277 as=0.277 pd=2.49 ps=2.49
xdf7n VSS p7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xdf7x VSS p7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* DUMMY DIVIDER INPUTS
* Gate capacitors of 2.85 um stand for the clock input of div_tspc2 on p0 and of div_mod68 on p4. Their
* charge lies between div_tspc2's rising and falling charges, within 9 % of each.
xdd1p VDD p1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xdd1n VSS p1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xdd2p VDD p2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xdd2n VSS p2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xdd3p VDD p3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xdd3n VSS p3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xdd5p VDD p5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xdd5n VSS p5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xdd6p VDD p6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xdd6n VSS p6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xdd7p VDD p7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xdd7n VSS p7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

* WIRE ESTIMATES
* refb reaches the clock buffer and the split delay beside it
cwrefb refb VSS 5f
cwr1p r1p VSS 1f
cwr1n r1n VSS 1f
cwr2p r2p VSS 1f
cwr2n r2n VSS 1f
cwrep1 rep1 VSS 1f
cwrep2 rep2 VSS 1f

.ends tdc

.subckt tdc_tspc VDD VSS ck d q

* INPUT LATCH
* x follows the inverse of d while ck is low
xm1 n1 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 x ck n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 x d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE STAGE
* y must fall before xm7 and xm8 pull qb down on a rising ck with y still precharged, so xm5 and
* xm6 are twice as wide as xm7 and xm8 and the glitch on qb stays small.
xm4 y ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm5 y x z VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 z ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT STAGE
* qb is held only by its own capacitance while ck is low, for at most half a reference cycle
xm7 qb y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8 qb ck w VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 w y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
xm10 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwn1 n1 VSS 0.5f
cwx x VSS 1f
cwz z VSS 0.5f
cwy y VSS 1f
cww w VSS 0.5f
cwqb qb VSS 1f

.ends tdc_tspc
