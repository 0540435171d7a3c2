tdc functional check at 800 MHz

.include $ROOT/cells/tdc.sp

vdd vdd 0 {vdd}

* STARVE BIAS
* Stands for the ring's starve node: the dco_ring diode, NMOS mirror and decaps at their own sizes,
* with the DAC current for 800 MHz at tt as an ideal sink. ibias can be moved to another corner's
* 800 MHz current with --at.
.param ibias=0.485m
ibias vbp 0 {ibias}
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecapp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=84 mult=84 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xdioden vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xdecapn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=3 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PHASES
* Ring-like 100 ps edges at 800 MHz, T/8 apart and at 50 % duty, straight into phase_buf. Every phase
* carries the PHY's clkbuf_16 and 50 fF of wire besides the TDC and the divider. With a kit buffer
* between the source and phase_buf, six of the fourteen edges at ff, 125 C and 1.71 V read the wrong
* level, every one of them 1/32 of a cycle before a falling edge.
vp0 ps0 0 PULSE(0 {vdd} 2.0n 100p 100p 525p 1.25n)
vp1 ps1 0 PULSE(0 {vdd} 2.15625n 100p 100p 525p 1.25n)
vp2 ps2 0 PULSE(0 {vdd} 2.3125n 100p 100p 525p 1.25n)
vp3 ps3 0 PULSE(0 {vdd} 2.46875n 100p 100p 525p 1.25n)
vp4 ps4 0 PULSE(0 {vdd} 2.625n 100p 100p 525p 1.25n)
vp5 ps5 0 PULSE(0 {vdd} 2.78125n 100p 100p 525p 1.25n)
vp6 ps6 0 PULSE(0 {vdd} 2.9375n 100p 100p 525p 1.25n)
vp7 ps7 0 PULSE(0 {vdd} 3.09375n 100p 100p 525p 1.25n)
xpb0 vdd 0 ps0 p0 phase_buf
xpb1 vdd 0 ps1 p1 phase_buf
xpb2 vdd 0 ps2 p2 phase_buf
xpb3 vdd 0 ps3 p3 phase_buf
xpb4 vdd 0 ps4 p4 phase_buf
xpb5 vdd 0 ps5 p5 phase_buf
xpb6 vdd 0 ps6 p6 phase_buf
xpb7 vdd 0 ps7 p7 phase_buf
xphy0 p0 0 0 vdd vdd phy0 sky130_fd_sc_hd__clkbuf_16
xphy1 p1 0 0 vdd vdd phy1 sky130_fd_sc_hd__clkbuf_16
xphy2 p2 0 0 vdd vdd phy2 sky130_fd_sc_hd__clkbuf_16
xphy3 p3 0 0 vdd vdd phy3 sky130_fd_sc_hd__clkbuf_16
xphy4 p4 0 0 vdd vdd phy4 sky130_fd_sc_hd__clkbuf_16
xphy5 p5 0 0 vdd vdd phy5 sky130_fd_sc_hd__clkbuf_16
xphy6 p6 0 0 vdd vdd phy6 sky130_fd_sc_hd__clkbuf_16
xphy7 p7 0 0 vdd vdd phy7 sky130_fd_sc_hd__clkbuf_16
cwp0 p0 0 50f
cwp1 p1 0 50f
cwp2 p2 0 50f
cwp3 p3 0 50f
cwp4 p4 0 50f
cwp5 p5 0 50f
cwp6 p6 0 50f
cwp7 p7 0 50f

* DIVIDER
* N = 16 (nsel = 2)
xdiv2 vdd 0 p0 d2 d2b div_tspc2
xdiv68 vdd 0 d2 p4 vdd 0 s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68
cfb fb 0 40f ; DAC latch enables

* REFERENCE
* 50 ohm source with 100 ps edges into the kit clock buffer. The period is 22/32 of a DCO cycle, so
* successive edges land 22 T/32 further on. The delay is set after a first run.
vref refsrc 0 PULSE(0 {vdd} 2.5n 100p 100p 330p 859.375p)
rref refsrc refin 50
xrefk refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* TDC
xtdc vdd 0 ref vbp vbn p0 p1 p2 p3 p4 p5 p6 p7 s3 s2 s1 s0 s43 s42 s41 s40
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* LOGIC INPUTS
* a kit inverter stands for each flip-flop input of the logic, behind 20 fF of wire
xl0 q0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
xl1 q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 q3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl4 q4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl6 q6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
xl8 q8 0 0 vdd vdd l8 sky130_fd_sc_hd__inv_1
xl9 q9 0 0 vdd vdd l9 sky130_fd_sc_hd__inv_1
xl10 q10 0 0 vdd vdd l10 sky130_fd_sc_hd__inv_1
xl11 q11 0 0 vdd vdd l11 sky130_fd_sc_hd__inv_1
xl12 q12 0 0 vdd vdd l12 sky130_fd_sc_hd__inv_1
xl13 q13 0 0 vdd vdd l13 sky130_fd_sc_hd__inv_1
xl14 q14 0 0 vdd vdd l14 sky130_fd_sc_hd__inv_1
xl15 q15 0 0 vdd vdd l15 sky130_fd_sc_hd__inv_1
xl16 q16 0 0 vdd vdd l16 sky130_fd_sc_hd__inv_1
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
cq16 q16 0 20f

.control
save v(vdd) v(p0) v(p4) v(xtdc.ck) v(xtdc.cks) v(s3) v(s2) v(s1) v(s0) v(s43) v(s42) v(s41) v(s40)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15) v(q16)

* CALIBRATION
* p0's delay from its source and ck's delay from the reference source place the edges of the second
* run at chosen positions. The sampling point is taken 30 ps after the flop clock, as the sa_flop
* bench finds at tt.
tran 0.2p 3.5n 0 5p
linearize v(vdd) v(p0) v(xtdc.ck)
let dt = time[1] - time[0]
let vh = v(vdd)[0]/2
let i1 = floor(2.0n/dt)
let i2 = floor(2.6n/dt)
let p0_delay = dt*i1 + dt*length(v(p0)[i1,i2])*mean(v(p0)[i1,i2] lt vh) - 2.05n
let i1 = floor(2.55n/dt)
let i2 = floor(2.95n/dt)
let ck_delay = dt*i1 + dt*length(v(xtdc.ck)[i1,i2])*mean(v(xtdc.ck)[i1,i2] lt vh) - 2.55n

* POSITIONS
* Edge n samples at (1 + 22 n) mod 32 in units of T/32 after p0 rises, which visits every odd
* position (the middle of a half slot) once in 16 edges. 14 edges reach every slot and both halves of
* slot 3.
let base = 2.05n + p0_delay + 1.25n/32 - 30p - 50p - ck_delay
let delay = base + 1.25n*ceil((3n - base)/1.25n)
let tstop = delay + 14*859.375p + 0.8n
let vsupply = 2*vh
set delay = "$&delay"
alter @vref[pulse] = [ 0 $&vsupply $&delay 100p 100p 330p 859.375p ]
tran 0.2p $&tstop 0 5p
linearize
let period = 1.25n
let step = 859.375p
let offset = 30p
let nedge = 14
let first = 1
let delay = $delay
let dt = time[1] - time[0]
let vh = v(vdd)[0]/2
let i1 = floor(2.0n/dt)
let i2 = floor(2.6n/dt)
let p0_first = dt*i1 + dt*length(v(p0)[i1,i2])*mean(v(p0)[i1,i2] lt vh)

* DUTY CYCLE OF P0
* over eight whole cycles from the first rising edge
let i1 = floor(p0_first/dt)
let i2 = i1 + floor(8*period/dt)
let p0_duty_pct = 100*mean(v(p0)[i1,i2] gt vh)

* EDGES
* The clock windows open 150 ps after each reference edge leaves its source, when the split clock of
* the edge before has fallen at every corner. Only the bits that the decode reads are compared: the
* phases, the split flop in slot 3, s in slots 4 to 7 and s4 in slots 0 to 3.
let errors = 0
let tau_sum = 0
let n = 0
while n < nedge
  let i1 = floor((delay + n*step + 150p)/dt)
  let i2 = i1 + floor(500p/dt)
  let tck = dt*i1 + dt*length(v(xtdc.ck)[i1,i2])*mean(v(xtdc.ck)[i1,i2] lt vh)
  let tcks = dt*i1 + dt*length(v(xtdc.cks)[i1,i2])*mean(v(xtdc.cks)[i1,i2] lt vh)
  let tau_sum = tau_sum + tcks - tck
  let ts = tck + offset
  let position = (first + 22*n) % 32
  let measured = 32*(ts - p0_first)/period
  let measured = measured - 32*floor(measured/32)
  if abs(measured - position) > 0.5
    echo "tdc: edge $&n landed at $&measured T/32, not $&position"
    quit 1
  end
  let slot = floor(position/4)
  let is = floor(ts/dt)
  let iq = floor((tck + 700p)/dt)
  let wrong = 0
  let bit = 0
  while bit < 8
    let want = ((slot - bit + 8) % 8) lt 4
    let got = v(q$&bit)[iq] gt vh
    if want ne got
      let wrong = 1
    end
    let bit = bit + 1
  end
  if slot = 3
    let want = position gt 14
    let got = v(q8)[iq] gt vh
    if want ne got
      let wrong = 1
    end
  end
  let bit = 0
  while bit < 4
    let qs = bit + 9
    let qs4 = bit + 13
    if slot ge 4
      let want = v(s$&bit)[is] gt vh
      let got = v(q$&qs)[iq] gt vh
    else
      let want = v(s4$&bit)[is] gt vh
      let got = v(q$&qs4)[iq] gt vh
    end
    if want ne got
      let wrong = 1
    end
    let bit = bit + 1
  end
  let phases = 0
  let bit = 0
  while bit < 8
    let phases = phases + (v(q$&bit)[iq] gt vh)*2^bit
    let bit = bit + 1
  end
  let split = v(q8)[iq] gt vh
  echo "edge $&n at $&position T/32 reads phases $&phases split $&split"
  if wrong = 1
    echo "tdc: edge $&n at position $&position read a wrong word"
  end
  let errors = errors + wrong
  let n = n + 1
end
let tau_s_ps = 1e12*tau_sum/nedge
print errors tau_s_ps p0_duty_pct
.endc

.end
