.subckt phase_buf VDD VSS a y
* INPUT STAGE
* P/N of 3.5 evens the rise and fall delays for the ring's 220 ps edges (threshold near 0.9 V)
xp1 mid a VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xn1 mid a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* 2.4 mA into about 80 fF gives 40 to 45 ps edges (20 to 80 %), P/N of 3 balances rise and fall
xp2 y mid VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.263 pd=16.16 ps=24.24
xn2 y mid VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
.ends
