pwm_window: charge of the fine DAC's PWM unit in a window of 4 states at 800 MHz and N = 16

.include benches/fine_dac_setup.sp

* DIVIDER
vns1 ns1 0 {vdd}
vns0 ns0 0 0

* CODES
* Band 40. Cycle 0 holds the PWM unit alone with m = 4, and cycle 1 holds th0 alone, set in state 8 of
* cycle 0.
vm2 cm2 0 pwl(0 {vdd} 11.9n {vdd} 11.96n 0)
xbm2 cm2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_1
vth0 cth0 0 pwl(0 0 11.9n 0 11.96n {vdd})
xbth0 cth0 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_1
vzero czero 0 0
xbm3 czero 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_1
xbm1 czero 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_1
xbm0 czero 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_1
xbj4 czero 0 0 vdd vdd j4 sky130_fd_sc_hd__buf_1
xbj3 czero 0 0 vdd vdd j3 sky130_fd_sc_hd__buf_1
xbj2 czero 0 0 vdd vdd j2 sky130_fd_sc_hd__buf_1
xbj1 czero 0 0 vdd vdd j1 sky130_fd_sc_hd__buf_1
xbj0 czero 0 0 vdd vdd j0 sky130_fd_sc_hd__buf_1
xbu4 czero 0 0 vdd vdd u4 sky130_fd_sc_hd__buf_1
xbu3 czero 0 0 vdd vdd u3 sky130_fd_sc_hd__buf_1
xbu2 czero 0 0 vdd vdd u2 sky130_fd_sc_hd__buf_1
xbu1 czero 0 0 vdd vdd u1 sky130_fd_sc_hd__buf_1
xbu0 czero 0 0 vdd vdd u0 sky130_fd_sc_hd__buf_1

* START
* The operating point is a load state: fb and the flop that drives it high, the counter in its last
* state, div_tspc2's output low and every window flop off, as the end of a divider cycle leaves them.
* The first rising edge of k4 then starts cycle 0 with the codes above. The inner nodes are those that
* benches/ring_start.py finds for the fine bench's charge run (counter_start, window_flop_nodes) and
* load_flop in benches/fine.py.
.ic v(fb)=1.8 v(xdiv2.q)=0
.ic v(xmod.xf0.sl)=0 v(xmod.xf0.m)=0 v(xmod.xf1.sl)=0 v(xmod.xf1.m)=0 v(xmod.xf2.sl)=0 v(xmod.xf2.m)=0
.ic v(xmod.xrf.m)=1.8 v(xmod.xrf.mb)=0 v(xmod.xrf.sl)=0
.ic v(xfine.xwp.a)=0 v(xfine.xwp.ab)=1.8 v(xfine.xwp.b)=1.8 v(xfine.xwp.bb)=0
.ic v(xfine.xwa.a)=0 v(xfine.xwa.ab)=1.8 v(xfine.xwa.b)=1.8 v(xfine.xwa.bb)=0
.ic v(xfine.xwb.a)=0 v(xfine.xwb.ab)=1.8 v(xfine.xwb.b)=1.8 v(xfine.xwb.bb)=0
.ic v(xfine.xwq.a)=0 v(xfine.xwq.ab)=1.8 v(xfine.xwq.b)=1.8 v(xfine.xwq.bb)=0

.control
option klu
save i(vsfine) v(k4) v(fb) v(vdd)
tran 25p 42.6n 0 50p
meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
let vh = vsup/2
let state = 1.25e-9
let failures = 0

* CYCLE STARTS
* Cycle 0 starts at the first rising edge of k4, which must end the load state that the operating point
* holds, and cycles 1 and 2 at edges 17 and 33, each after ld has risen in the state before.
let start = vector(3)
let tb = -1
let tf = -1
meas tran tb when v(k4)=$&vh rise=1 > /dev/null
meas tran tf when v(fb)=$&vh fall=1 > /dev/null
if (tb lt 0) | (tf lt tb) | (tf gt tb + state)
  echo "error: ld does not fall in the state after the first edge of k4"
  let failures = failures + 1
end
let start[0] = tb
compose edge values 17 33
let c = 1
while c lt 3
  let e = edge[c - 1]
  let tb = -1
  let tf = -1
  meas tran tb when v(k4)=$&vh rise=$&e > /dev/null
  let ta = tb - state
  meas tran tf when v(fb)=$&vh rise=1 td=$&ta > /dev/null
  if (tb lt 0) | (tf lt ta) | (tf gt tb)
    echo "error: ld does not rise in the state before k4 edge $&e"
    let failures = failures + 1
  end
  let start[c] = tb
  let c = c + 1
end

if failures eq 0
  * CHARGE PER STATE
  let perstate = vector(32)
  let c = 0
  while c lt 2
    let s = 0
    while s lt 16
      let a = start[c] + s*state
      let b = a + state
      meas tran q integ i(vsfine) from=$&a to=$&b > /dev/null
      let perstate[16*c + s] = q
      let s = s + 1
    end
    let c = c + 1
  end

  * WINDOW IN STATES
  * Every window is off in states 8 to 14 of cycle 0, and th0 alone is on in cycle 1, whose first
  * states are left for it to settle. The window's charge is counted over states 0 to 14 of cycle 0,
  * as fine_dac counts it.
  let idle = mean(perstate[8, 14])
  let qunit = mean(perstate[24, 30]) - idle
  let pwm_states = mean(perstate[0, 14])*15/qunit
  echo "unit charge $&qunit C a state, idle $&idle C a state"
  echo "pwm_window_states = $&pwm_states"
end
.endc

.end
