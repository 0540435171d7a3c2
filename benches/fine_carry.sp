fine_carry: dco_fine_dac charge per divider cycle across the carry F = 103 to 104 and back, N = 16

.param tper=1.25n
.options method=trap

vdd vdd 0 {vdd}

* BIAS
* An ideal 5 uA into the reference device and a MIM capacitor stand in for the filtered bias.
iref vdd nbias 5u
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbias nbias 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* STARVE NODE
* The ring's starve diode and decap at their own sizes. Each DAC's current is sensed on its own.
xdiode star star vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap vdd star vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=84 mult=84 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsband star iband 0
vsfine star ifine 0

* PHASES
* One source feeds both phases through kit clock buffers, as in the divider bench. p4 takes an inverting
* path whose delay is matched to the p0 path by the trim capacitor, so it rises half a cycle after p0.
* The clock and the code steps are tanh edges of 48 ps from 10 to 90 %, because every PULSE or PWL corner
* is a breakpoint that restarts the time step. 1.0986 is atanh(0.8). The clock holds low until a quarter
* cycle before its first rise at 0.53 ns.
.param tedge=48p
.param kclk={1.0986123/sin(3.14159265*tedge/tper)}
.param tauedge={tedge/2/1.0986123}
.param wclk={6.28318531/tper} tstart={0.53n-tper/4}
bclk src 0 v={vdd}/2*(1+tanh({kclk}*sin({wclk}*max(time-{tstart},0)-1.57079633))/tanh({kclk}))
rsrc src srcr 50
xp0a srcr 0 0 vdd vdd x0 sky130_fd_sc_hd__clkbuf_2
xp0b x0 0 0 vdd vdd p0 sky130_fd_sc_hd__clkbuf_16
xp4a srcr 0 0 vdd vdd x4 sky130_fd_sc_hd__clkinv_2
ctrim x4 0 12f
xp4b x4 0 0 vdd vdd p4 sky130_fd_sc_hd__clkbuf_16
* two TDC flops, the strobe driver and 50 fF of wire on each phase
cp0 p0 0 60f
cp4 p4 0 60f

* DIVIDER
vns1 ns1 0 {vdd}
vns0 ns0 0 0
xns1 ns1 0 0 vdd vdd nsel1 sky130_fd_sc_hd__buf_1
xns0 ns0 0 0 vdd vdd nsel0 sky130_fd_sc_hd__buf_1
xdiv2 vdd 0 p0 d2 d2b div_tspc2
xmod vdd 0 d2 p4 nsel1 nsel0 s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68
* wire between the blocks, a gate on the spare d2b, and the TDC's flops on s and s4
cd2 d2 0 5f
xd2b d2b 0 0 vdd vdd d2bx sky130_fd_sc_hd__inv_1
cs3 s3 0 10f
cs2 s2 0 10f
cs1 s1 0 10f
cs0 s0 0 10f
cs43 s43 0 10f
cs42 s42 0 10f
cs41 s41 0 10f
cs40 s40 0 10f
* the dco_core wire on ld and ck
cfb fb 0 30f
ck4 k4 0 20f

* CODES
* Band 40 and F = 103 (t = 12, m = 14) load first. F steps to 104 (t = 13, m = 0) and back, each change
* coming in state 8, where the reference edge falls in lock, so it loads at the next ld. Bits that never
* change share one kit buffer for each level.
vhigh chigh 0 {vdd}
xbhigh chigh 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
bth12 cth12 0 v={vdd}/2*(tanh((time-{50.79n})/{tauedge})-tanh((time-{90.79n})/{tauedge}))
xbth12 cth12 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_1
bm3 cm3 0 v={vdd}/2*(2-tanh((time-{50.79n})/{tauedge})+tanh((time-{90.79n})/{tauedge}))
xbm3 cm3 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_1
bm2 cm2 0 v={vdd}/2*(2-tanh((time-{50.79n})/{tauedge})+tanh((time-{90.79n})/{tauedge}))
xbm2 cm2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_1
bm1 cm1 0 v={vdd}/2*(2-tanh((time-{50.79n})/{tauedge})+tanh((time-{90.79n})/{tauedge}))
xbm1 cm1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_1

* BLOCKS
xband vdd 0 nbias fb low high low high low low low iband icopy dco_band_dac
xfine vdd 0 icopy fb k4 low low low low low low low low low low low low low low low low low low th12 high high high high high high high high high high high high
+ m3 m2 m1 low low low low low low low low low low low s43 s42 s41 s40 ifine dco_fine_dac
cicopy icopy 0 10f

* START
* fb is held high while the operating point is solved, so both DACs' latches take the first codes, and
* s4 is guessed in state 15 with s already in state 0. The first load follows at about 19 ns.
.ic v(fb)=1.8
.nodeset v(s43)=1.8 v(s42)=1.8 v(s41)=1.8 v(s40)=1.8 v(s3)=0 v(s2)=0 v(s1)=0 v(s0)=0

.control
option klu
save i(vsfine) v(k4) v(fb) v(vdd)
* Without the clock's breakpoints the time points no longer fall at the same place in every cycle, and
* at 50 ps the charges of equal codes differed by up to 0.1 LSB at ff. 25 ps holds them within 0.01 LSB.
tran 25p 139.5n 0 25p
meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
let vh = vsup/2
let state = 1.25e-9
let failures = 0

* DIVIDER CYCLES
* Cycle c runs from the rising edge of k4 that starts its ld state to the next such edge, so the
* thermometer and the windows of one code fall in one cycle. Cycle 0 holds 103, 1 holds 103, 2 loads 104,
* 3 holds 104, 4 loads 103 and 5 holds 103.
let bounds = vector(7)
let c = 0
while c lt 7
  let edge = 15 + 16*c
  let tb = -1
  let tf = -1
  meas tran tb when v(k4)=$&vh rise=$&edge > /dev/null
  meas tran tf when v(fb)=$&vh rise=1 td=$&tb > /dev/null
  if (tb lt 0) | (tf lt tb) | (tf gt tb + state)
    echo "error: ld does not rise in the state that starts at k4 edge $&edge"
    let failures = failures + 1
  end
  let bounds[c] = tb
  let c = c + 1
end

if failures eq 0
  let charges = vector(6)
  let c = 0
  while c lt 6
    let from = bounds[c]
    let to = bounds[c+1]
    meas tran q integ i(vsfine) from=$&from to=$&to > /dev/null
    let charges[c] = q
    let c = c + 1
  end

  * LSB
  * In cycle 1 the PWM unit is on to the end of state 13 and off in state 14, so the unit current is the
  * step between the two. One LSB is an eighth of a unit over 16 states.
  let from = bounds[1] + 15*state - 0.4e-9
  let to = bounds[1] + 15*state
  meas tran on avg i(vsfine) from=$&from to=$&to > /dev/null
  let from = bounds[2] - 0.4e-9
  let to = bounds[2]
  meas tran off avg i(vsfine) from=$&from to=$&to > /dev/null
  let lsb = 2*state*(on - off)

  * max(a, b) = (a + b + |a - b|)/2
  let q1 = charges[1]
  let q2 = charges[2]
  let q3 = charges[3]
  let q4 = charges[4]
  let q5 = charges[5]
  let high_up = (q1 + q3 + abs(q1 - q3))/2
  let low_up = (q1 + q3 - abs(q1 - q3))/2
  let high_down = (q3 + q5 + abs(q3 - q5))/2
  let low_down = (q3 + q5 - abs(q3 - q5))/2
  let out_up = (q2 - high_up + abs(q2 - high_up))/2 + (low_up - q2 + abs(low_up - q2))/2
  let out_down = (q4 - high_down + abs(q4 - high_down))/2 + (low_down - q4 + abs(low_down - q4))/2
  echo "charge per divider cycle in C: 103 $&q1, load 104 $&q2, 104 $&q3, load 103 $&q4, 103 $&q5"
  echo "unit current $&on less $&off A"

  * The carry must add exactly one LSB each way, or the overshoot would be judged on a code that never
  * reached the DAC.
  let step_up = (q3 - q1)/lsb
  let step_down = (q3 - q5)/lsb
  if (abs(step_up - 1) gt 0.5) | (abs(step_down - 1) gt 0.5) | (lsb le 0)
    echo "error: the carry steps by $&step_up and $&step_down LSB, not by one"
  else
    let carry_overshoot_lsb = (out_up + out_down + abs(out_up - out_down))/2/lsb
    let carry_step_lsb = step_up
    echo "carry_overshoot_lsb = $&carry_overshoot_lsb"
    echo "carry_step_lsb = $&carry_step_lsb"
  end
end
.endc

.end
