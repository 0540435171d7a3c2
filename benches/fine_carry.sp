fine_carry: dco_fine_dac charge per divider cycle across the carry F = 103 to 104 and back, N = 16

.param tper=1.25n cycle={16*tper} edge=60p
.param up={tper+2*cycle+8.5*tper} down={tper+4*cycle+8.5*tper} trim={tper+6*cycle+8.5*tper}
.options method=trap

vdd vdd 0 {vdd}

* BIAS
* The reference device at 5 uA and a MIM capacitor stand in for the filtered bias.
iref vdd nbias 5u
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbias nbias 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* STARVE NODE
* Both stand in: the PMOS diode for the ring's istarve diode (1.0 V at 0.5 mA, tt), the sink for the band DAC.
xdiode star star vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.8 as=21.8 pd=190 ps=190
iband star 0 0.45m
vsense star iout 0

* DIVIDER STATE
* s steps 15, 0, 1, ... from t = 0, and ld is high while s = 15.
vs0 sdrv0 0 PULSE({vdd} 0 {tper-edge/2} {edge} {edge} {1*tper-edge} {2*tper})
vs1 sdrv1 0 PULSE({vdd} 0 {tper-edge/2} {edge} {edge} {2*tper-edge} {4*tper})
vs2 sdrv2 0 PULSE({vdd} 0 {tper-edge/2} {edge} {edge} {4*tper-edge} {8*tper})
vs3 sdrv3 0 PULSE({vdd} 0 {tper-edge/2} {edge} {edge} {8*tper-edge} {16*tper})
vld lddrv 0 PULSE({vdd} 0 {tper-edge/2} {edge} {edge} {15*tper-edge} {16*tper})
xbs0 sdrv0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 sdrv1 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2
xbs2 sdrv2 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_2
xbs3 sdrv3 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_2
xbld lddrv 0 0 vdd vdd ld sky130_fd_sc_hd__buf_2

* CODES
* F = 103 (t = 12, m = 14) steps to 104 (t = 13, m = 0) and back, and then j steps from 0 to 31. Each
* change comes in state 8, where the reference edge falls in lock, and loads at the next ld.
vthstep cthstep 0 PWL(0 0 {up-edge/2} 0 {up+edge/2} {vdd} {down-edge/2} {vdd} {down+edge/2} 0)
vmstep cmstep 0 PWL(0 {vdd} {up-edge/2} {vdd} {up+edge/2} 0 {down-edge/2} 0 {down+edge/2} {vdd})
vjstep cjstep 0 PWL(0 0 {trim-edge/2} 0 {trim+edge/2} {vdd})
vhigh chigh 0 {vdd}
xbth0 chigh 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_1
xbth1 chigh 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_1
xbth2 chigh 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_1
xbth3 chigh 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_1
xbth4 chigh 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_1
xbth5 chigh 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_1
xbth6 chigh 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_1
xbth7 chigh 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_1
xbth8 chigh 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_1
xbth9 chigh 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_1
xbth10 chigh 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_1
xbth11 chigh 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_1
xbth12 cthstep 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_1
xbth13 0 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_1
xbth14 0 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_1
xbth15 0 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_1
xbth16 0 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_1
xbth17 0 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_1
xbth18 0 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_1
xbth19 0 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_1
xbth20 0 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_1
xbth21 0 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_1
xbth22 0 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_1
xbth23 0 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_1
xbth24 0 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_1
xbth25 0 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_1
xbth26 0 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_1
xbth27 0 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_1
xbth28 0 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_1
xbth29 0 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_1
xbth30 0 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_1
xbm0 0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_1
xbm1 cmstep 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_1
xbm2 cmstep 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_1
xbm3 cmstep 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_1
xbj0 cjstep 0 0 vdd vdd j0 sky130_fd_sc_hd__buf_1
xbj1 cjstep 0 0 vdd vdd j1 sky130_fd_sc_hd__buf_1
xbj2 cjstep 0 0 vdd vdd j2 sky130_fd_sc_hd__buf_1
xbj3 cjstep 0 0 vdd vdd j3 sky130_fd_sc_hd__buf_1
xbj4 cjstep 0 0 vdd vdd j4 sky130_fd_sc_hd__buf_1

* DAC
xdac vdd 0 nbias ld th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 m3 m2 m1 m0 j4 j3 j2 j1 j0 s3 s2 s1 s0 iout dco_fine_dac

.control
option klu
save i(vsense)
tran 12.5p 161.5n 0 12.5p

* CHARGE PER DIVIDER CYCLE
* Cycle k runs from the wrap at 1.25 ns + k*20 ns. Cycle 0 settles, 1 holds 103, 2 loads 104, 3 holds 104,
* 4 loads 103, 5 holds 103 and 6 loads j = 31. In cycle 7 trim B is off in state 15 while A stays on, so
* one trim cell is the current at the end of state 14 less that at the end of state 15.
meas tran q1 integ i(vsense) from=21.25n to=41.25n > /dev/null
meas tran q2 integ i(vsense) from=41.25n to=61.25n > /dev/null
meas tran q3 integ i(vsense) from=61.25n to=81.25n > /dev/null
meas tran q4 integ i(vsense) from=81.25n to=101.25n > /dev/null
meas tran q5 integ i(vsense) from=101.25n to=121.25n > /dev/null
meas tran both avg i(vsense) from=159.8n to=160n > /dev/null
meas tran one avg i(vsense) from=161.05n to=161.25n > /dev/null

* max(a, b) = (a + b + |a - b|)/2
let lsb = (both - one)*16*1.25e-9
let high_up = (q1 + q3 + abs(q1 - q3))/2
let low_up = (q1 + q3 - abs(q1 - q3))/2
let high_down = (q3 + q5 + abs(q3 - q5))/2
let low_down = (q3 + q5 - abs(q3 - q5))/2
let out_up = (q2 - high_up + abs(q2 - high_up))/2 + (low_up - q2 + abs(low_up - q2))/2
let out_down = (q4 - high_down + abs(q4 - high_down))/2 + (low_down - q4 + abs(low_down - q4))/2
let up_place = (q2 - q1)/(q3 - q1)
let down_place = (q4 - q3)/(q5 - q3)
echo "charge per divider cycle in C: 103 $&q1, load 104 $&q2, 104 $&q3, load 103 $&q4, 103 $&q5"
echo "loading cycles as a share of their steps: up $&up_place, down $&down_place"

let carry_overshoot_lsb = (out_up + out_down + abs(out_up - out_down))/2/lsb
let carry_step_lsb = (q3 - q1)/lsb
echo "carry_overshoot_lsb = $&carry_overshoot_lsb"
echo "carry_step_lsb = $&carry_step_lsb"
.endc

.end
