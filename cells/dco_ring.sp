.subckt dco_ring_stage VDD VSS istarve vbn ina inb outa outb
* STARVE PAIR
* P side at 1.76 times the diode and N side at 0.86 times the vbn diode, which carries twice the diode's
* current. This puts 800 MHz near 0.5 mA into istarve at tt with the phase buffers on every node. The N
* device is 1 um long because its flicker noise sets the ring's noise and its mismatch the spread of the
* stage delays.
xps vp istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=176 l=0.7 nf=16 ad=25.52 as=28.71 pd=180.6 ps=203.2
xns vn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* MAIN INVERTERS
* Narrower than the first sizing to make room for the phase buffers' gates. With a full input swing
* they still carry several times the starve current, so the starve pair sets the delay.
xpa outa ina vp VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=4 ad=2.465 as=3.697 pd=18.16 ps=27.24
xna outa ina vn VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xpb outb inb vp VDD sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=4 ad=2.465 as=3.697 pd=18.16 ps=27.24
xnb outb inb vn VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36

* CROSS COUPLE
* Half the main inverter. At a third the ring can settle with both outputs of every stage equal
* (r0, r2, r4, r6 low and the rest high), so it must not be made weaker.
xpxa outa outb vp VDD sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16
xnxa outa outb vn VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xpxb outb outa vp VDD sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16
xnxb outb outa vn VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76

* WIRE ESTIMATES
cwvp vp VSS 2f
cwvn vn VSS 2f

.ends

.subckt dco_ring VDD VSS en istarve vbn r0 r1 r2 r3 r4 r5 r6 r7
* ENABLE
xeninvp enb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RELEASE DELAY
* 400 kohm and 0.9 pF hold r0..r3 low for about 190 ns after en rises (265 ns at ss), after the
* starve current has come up even at 0.2 mA and ss. The slow ramp into the hold inverter draws current only then.
xrdelay en late VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xcdelay VSS late VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xholdp hold late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn hold late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STARVE DIODE AND DECAP
* istarve sits at 1.0 V with 0.5 mA at tt, and at 0.63 V with 1.1 mA at ss -40 C, above the 0.6 V
* that the DACs need
xdiode istarve istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 28 pF gate to VDD, which with the starve gates puts the starve node's pole between 5.5 ns (ff, 1.1 mA)
* and 14 ns (ss, 0.25 mA)
xdecapp VDD istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=84 mult=84 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds istarve within 115 mV of VDD against 1.1 mA of DAC current while en is low
xoffp istarve en VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* NMOS BIAS
* Twice the diode current. The vbn diode's flicker reaches the N starve gates of all four stages at once,
* and with a quarter of this width and current it was twice its share of the jitter. Same L as the diode
* so the ratio holds over corners.
xmirror vbn istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* same L as the N starve devices, which are 0.86 times this diode
xdioden vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* 1 pF keeps the vbn pole under 1 ns, well clear of the istarve pole
xdecapn VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoffn vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RING
* Every stage inverts r(k) onto r(k+5), so the last stage closes the loop with the twist.
xstage0 VDD VSS istarve vbn r0 r4 r5 r1 dco_ring_stage
xstage1 VDD VSS istarve vbn r1 r5 r6 r2 dco_ring_stage
xstage2 VDD VSS istarve vbn r2 r6 r7 r3 dco_ring_stage
xstage3 VDD VSS istarve vbn r3 r7 r0 r4 dco_ring_stage

* STOP STATE
* While en is low every ring node is pulled low, which leaves no path from VDD and no current. Any
* stop state with both levels would fight inside one stage, because the ring has no static state.
* On en high r4..r7 are released first and the starve current drives them to r5..r7 high and r4 low.
* r0..r3 follow after the release delay, and stage 3 then starts the ring with a single edge. W = 4
* holds r0 and r1 low against one stage's starve current. All eight are equal to keep the loads equal.
xstop0 r0 hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop1 r1 hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop2 r2 hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop3 r3 hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop4 r4 enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop5 r5 enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop6 r6 enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop7 r7 enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE ESTIMATES
* A folded placement gives every ring node the same wire, so the loads stay equal.
cw0 r0 VSS 12f
cw1 r1 VSS 12f
cw2 r2 VSS 12f
cw3 r3 VSS 12f
cw4 r4 VSS 12f
cw5 r5 VSS 12f
cw6 r6 VSS 12f
cw7 r7 VSS 12f
* enb and hold run along the four stages
cwenb enb VSS 5f
cwhold hold VSS 5f
cwlate late VSS 1f
.ends
