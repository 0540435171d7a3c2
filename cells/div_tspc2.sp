.subckt div_tspc2 VDD VSS ck d2 d2b

* INPUT LATCH
* a follows the inverse of q while ck is low, and two PMOS in series must lift it within the low half
* cycle (385 ps at 1.3 GHz) into the 1.26 um gate of xm5
xm1 n1 q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 a ck n1 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm3 a q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE STAGE
* b falls on the rising edge of ck when a is high. This starts the counter's critical path, so xm5 and
* xm6 are wider than the rest. The four clocked devices add up to 2.8 um, 3.1 fF on p0.
xm4 b ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm5 b a x VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm6 x ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT STAGE
* q is held only by its capacitance while ck is low. When the ring stops with p0 low, leakage through
* xm7 settles q high, so the stopped divider draws no static current. q is always low when b evaluates
* low, so the glitch of a TSPC flop on a held high output cannot occur here.
xm7 q b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 q ck y VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm9 y b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* d2 carries about 20 fF of gates in div_mod68 and 10 fF of wire
xm10 d2 q VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xm11 d2 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* d2b is a light complement, one gate behind d2
xm12 d2b d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13 d2b d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwn1 n1 VSS 0.5f
cwa a VSS 1f
cwx x VSS 0.5f
cwb b VSS 1f
cwy y VSS 0.5f
cwq q VSS 1f

.ends div_tspc2
