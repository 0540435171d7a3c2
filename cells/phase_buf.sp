.subckt phase_buf VDD VSS a y
* INPUT STAGE
* The ring's edges are slow (165 to 210 ps, 20 to 80 %), so this stage's threshold mismatch turns
* straight into delay and sets the phase spacing. The NMOS, which dominates it, is four times the
* first sizing's width, for a delay sigma of 0.7 ps (2.2 ps at 2/7 um). P/N of 2.5 puts the threshold
* below VDD/2, so rising edges pass sooner than falling ones and the ring's 48 % duty cycle comes
* out near 50 % at y.
xp1 mid a VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn1 mid a VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* OUTPUT STAGE
* about 50 ps edges (20 to 80 %) at tt into the phase's 90 fF, P/N of 3 balances rise and fall
xp2 y mid VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
xn2 y mid VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* WIRE ESTIMATES
cwmid mid VSS 2f

.ends
