.subckt dco_ring_stage VDD VSS istarve vbn ina inb outa outb
* STARVE PAIR
* 0.78 mA peak on the P side at 0.5 mA into istarve (1.56 times the diode). The N side is sized 7 %
* stronger (3.33 times the vbn diode) to even the rise and fall slopes at the ring nodes.
xps vp istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=156 l=0.7 nf=12 ad=22.62 as=26.39 pd=159.48 ps=186.06
xns vn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* MAIN INVERTERS
* With a full input swing these carry 4 (P) to 8 (N) times the starve current, so the starve pair sets
* the delay. P/N of 1.5 puts the crossing of outa and outb at VDD/2 and the ring's duty cycle at 50 %.
xpa outa ina vp VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=4 ad=3.263 as=4.894 pd=23.66 ps=35.49
xna outa ina vn VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xpb outb inb vp VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=4 ad=3.263 as=4.894 pd=23.66 ps=35.49
xnb outb inb vn VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* CROSS COUPLE
* half the main inverter, enough to hold outa and outb complementary and weak enough to be flipped
xpxa outa outb vp VDD sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2 ad=1.631 as=3.263 pd=11.83 ps=23.66
xnxa outa outb vn VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.088 as=2.175 pd=8.08 ps=16.16
xpxb outb outa vp VDD sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=2 ad=1.631 as=3.263 pd=11.83 ps=23.66
xnxb outb outa vn VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=1.088 as=2.175 pd=8.08 ps=16.16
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
* Vsg 0.79 V at 0.5 mA (tt), so istarve sits near 1 V and stays above 0.85 V at 0.75 mA and ss
xdiode istarve istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 25 pF gate to VDD. With the starve gates this is about 29 pF against 1/gm of 0.28 kohm, so the
* starve node's pole sits near 8 ns at 0.5 mA and stays within 5 to 20 ns over the band range.
xdecapp VDD istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=75 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds istarve within 70 mV of VDD against 0.75 mA of DAC current while en is low
xoffp istarve en VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* NMOS BIAS
* half the diode current, same L as the diode so the ratio holds over corners
xmirror vbn istarve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xdioden vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1 pF keeps the vbn pole under 1 ns, well clear of the istarve pole
xdecapn VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
.ends
