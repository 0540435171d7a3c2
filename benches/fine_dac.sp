fine_dac: dco_fine_dac cell currents, window lengths and charge per divider cycle at 800 MHz, N = 16, 14 and 12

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
* The source is a smooth tanh of a sine with 60 ps edges (10 to 90 %) that first crosses VDD/2 rising at
* 0.53 ns, because every PULSE corner is a breakpoint where ngspice restarts at first order. The gain 7.313
* gives that edge at tper = 1.25 ns (clock() in benches/fine.py).
bclk src 0 v={vdd}/2*(1+tanh(7.31307042*sin(2*pi/tper*max(time-0.2175n,0)-pi/2))/tanh(7.31307042))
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
* N steps from 16 to 14 and then to 12, each change coming in state 8 of a cycle whose codes are all 0.
vns1 ns1 0 pwl(0 {vdd*1} 190.884n {vdd*1} 190.944n {vdd*0})
vns0 ns0 0 pwl(0 {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 243.384n {vdd*1} 243.444n {vdd*0})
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
* Band 40, and m, j and u set for each divider cycle in state 8 of the cycle before. th0 loads with
* cycle 1 and stays on.
* Bits that never change share one kit buffer for each level.
vhigh chigh 0 {vdd}
xbhigh chigh 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
vm0 cm0 0 pwl(0 {vdd*0} 208.384n {vdd*0} 208.444n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1})
xbm0 cm0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_1
vm1 cm1 0 pwl(0 {vdd*0} 50.884n {vdd*0} 50.944n {vdd*1} 130.884n {vdd*1} 130.944n {vdd*0} 208.384n {vdd*0} 208.444n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1} 258.384n {vdd*1} 258.444n {vdd*0})
xbm1 cm1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_1
vm2 cm2 0 pwl(0 {vdd*1} 30.884n {vdd*1} 30.944n {vdd*0} 70.884n {vdd*0} 70.944n {vdd*1} 90.884n {vdd*1} 90.944n {vdd*0} 110.884n {vdd*0} 110.944n {vdd*1} 150.884n {vdd*1} 150.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 208.384n {vdd*1} 208.444n {vdd*0})
xbm2 cm2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_1
vm3 cm3 0 pwl(0 {vdd*0} 90.884n {vdd*0} 90.944n {vdd*1} 170.884n {vdd*1} 170.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1})
xbm3 cm3 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_1
vj0 cj0 0 pwl(0 {vdd*0} 50.884n {vdd*0} 50.944n {vdd*1} 170.884n {vdd*1} 170.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 208.384n {vdd*1} 208.444n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1} 258.384n {vdd*1} 258.444n {vdd*0})
xbj0 cj0 0 0 vdd vdd j0 sky130_fd_sc_hd__buf_1
vj1 cj1 0 pwl(0 {vdd*0} 50.884n {vdd*0} 50.944n {vdd*1} 150.884n {vdd*1} 150.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1})
xbj1 cj1 0 0 vdd vdd j1 sky130_fd_sc_hd__buf_1
vj2 cj2 0 pwl(0 {vdd*0} 70.884n {vdd*0} 70.944n {vdd*1} 110.884n {vdd*1} 110.944n {vdd*0} 130.884n {vdd*0} 130.944n {vdd*1} 170.884n {vdd*1} 170.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1})
xbj2 cj2 0 0 vdd vdd j2 sky130_fd_sc_hd__buf_1
vj3 cj3 0 pwl(0 {vdd*0} 50.884n {vdd*0} 50.944n {vdd*1} 90.884n {vdd*1} 90.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0})
xbj3 cj3 0 0 vdd vdd j3 sky130_fd_sc_hd__buf_1
vj4 cj4 0 pwl(0 {vdd*0} 30.884n {vdd*0} 30.944n {vdd*1} 90.884n {vdd*1} 90.944n {vdd*0} 110.884n {vdd*0} 110.944n {vdd*1} 150.884n {vdd*1} 150.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1})
xbj4 cj4 0 0 vdd vdd j4 sky130_fd_sc_hd__buf_1
vu0 cu0 0 pwl(0 {vdd*0} 70.884n {vdd*0} 70.944n {vdd*1} 170.884n {vdd*1} 170.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 208.384n {vdd*1} 208.444n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1} 258.384n {vdd*1} 258.444n {vdd*0})
xbu0 cu0 0 0 vdd vdd u0 sky130_fd_sc_hd__buf_1
vu1 cu1 0 pwl(0 {vdd*0} 110.884n {vdd*0} 110.944n {vdd*1} 170.884n {vdd*1} 170.944n {vdd*0} 208.384n {vdd*0} 208.444n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1} 258.384n {vdd*1} 258.444n {vdd*0})
xbu1 cu1 0 0 vdd vdd u1 sky130_fd_sc_hd__buf_1
vu2 cu2 0 pwl(0 {vdd*0} 30.884n {vdd*0} 30.944n {vdd*1} 50.884n {vdd*1} 50.944n {vdd*0} 70.884n {vdd*0} 70.944n {vdd*1} 90.884n {vdd*1} 90.944n {vdd*0} 110.884n {vdd*0} 110.944n {vdd*1} 130.884n {vdd*1} 130.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 258.384n {vdd*0} 258.444n {vdd*1})
xbu2 cu2 0 0 vdd vdd u2 sky130_fd_sc_hd__buf_1
vu3 cu3 0 pwl(0 {vdd*0} 30.884n {vdd*0} 30.944n {vdd*1} 50.884n {vdd*1} 50.944n {vdd*0} 130.884n {vdd*0} 130.944n {vdd*1} 150.884n {vdd*1} 150.944n {vdd*0} 190.884n {vdd*0} 190.944n {vdd*1} 225.884n {vdd*1} 225.944n {vdd*0} 243.384n {vdd*0} 243.444n {vdd*1})
xbu3 cu3 0 0 vdd vdd u3 sky130_fd_sc_hd__buf_1
vu4 cu4 0 pwl(0 {vdd*0} 50.884n {vdd*0} 50.944n {vdd*1} 70.884n {vdd*1} 70.944n {vdd*0})
xbu4 cu4 0 0 vdd vdd u4 sky130_fd_sc_hd__buf_1
vth0 cth0 0 pwl(0 0 30.884n 0 30.944n {vdd})
xbth0 cth0 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_1

* BLOCKS
xband vdd 0 nbias fb low high low high low low low iband icopy dco_band_dac
xfine vdd 0 icopy fb k4 low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low th0
+ m3 m2 m1 m0 j4 j3 j2 j1 j0 u4 u3 u2 u1 u0 s43 s42 s41 s40 ifine dco_fine_dac
cicopy icopy 0 10f

* START
* fb is held high while the operating point is solved, so both DACs' latches take the first codes, and
* s4 is guessed in state 15 with s already in state 0. The first load follows at about 19 ns.
.ic v(fb)=1.8
.nodeset v(s43)=1.8 v(s42)=1.8 v(s41)=1.8 v(s40)=1.8 v(s3)=0 v(s2)=0 v(s1)=0 v(s0)=0

.control
option klu
save i(vsfine) i(vsband) v(k4) v(fb) v(vdd) v(xfine.pon) v(xfine.aon) v(xfine.bon) v(xfine.qon) v(xfine.nsw)
tran 25p 278.4n 0 50p
meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
meas tran vsw avg v(xfine.nsw) from=1n to=2n > /dev/null
let vh = vsup/2
let vhs = vsw/2
let state = 1.25e-9
let failures = 0

* CYCLE PLAN
* Cycle c starts at the rising edge edge[c] of k4, where state 0 begins, and holds size[c] states. Its
* windows last pwm[c], trima[c], trimb[c] and quarter[c] states from state 0. Cycle 0 holds the PWM unit
* alone and cycle 1 the trims and the quarter cell, with ends 6 states apart. The cycles that are not
* judged carry the changes of N. The four windows share one circuit, so between them they are timed at
* every count from 1 to 16, and each cell's charge is judged at several counts.
compose edge values 16 32 48 64 80 96 112 128 144 158 172 186 198 210 222
compose size values 16 16 16 16 16 16 16 16 14 14 14 12 12 12
compose pwm values 4 0 2 6 10 14 12 8 0 12 11 0 11 9
compose trima values 0 8 14 16 4 10 12 3 0 14 13 0 12 11
compose trimb values 0 8 13 15 3 9 11 2 0 13 13 0 11 11
compose quarter values 0 12 16 5 1 7 11 3 0 13 14 0 11 12
compose judged values 0 0 1 1 1 1 1 1 0 1 1 0 1 1
let cycles = length(size)
let thermo = cycles - 1

* CYCLE STARTS
* ld must rise in the state before each start, or the plan and the divider disagree.
let start = vector(cycles + 1)
let c = 0
while c le cycles
  let e = edge[c]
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
  * CHARGE PER CYCLE AND PER STATE
  let charge = vector(cycles)
  let c = 0
  while c lt cycles
    let a = start[c]
    let b = start[c + 1]
    meas tran q integ i(vsfine) from=$&a to=$&b > /dev/null
    let charge[c] = q
    let c = c + 1
  end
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
  let a = start[0]
  let b = start[1]
  meas tran iband avg i(vsband) from=$&a to=$&b > /dev/null

  * CELLS
  * Every cell is read as the step between steady states with and without it, so a cell that is on
  * where its window is off reads negative. Cycle 0 holds the PWM unit alone, with the thermometer off,
  * and cycle 1 holds th0, the trims (count 8) and the quarter cell (count 12). th0 turns on in the last
  * state of cycle 0, and every window is off in states 8 to 14 of cycle 0 and 13 and 14 of cycle 1. The
  * trim and quarter cells take about two states to settle after they turn on.
  let idle = mean(perstate[8, 14])
  let qpwm = mean(perstate[1, 2]) - idle
  let qunit = mean(perstate[29, 30]) - idle
  let qquarter = mean(perstate[25, 26]) - mean(perstate[29, 30])
  let qtrims = mean(perstate[20, 22]) - mean(perstate[25, 26])
  let pwm_states = mean(perstate[0, 14])*15/qunit

  * PREDICTED CHARGE
  * Each window should deliver exactly its count of its cell's states. One LSB is an eighth of a
  * thermometer unit over the cycle.
  let worst_charge = 0
  let c = 1
  while c lt cycles
    if judged[c]
      let n = size[c]
      let predicted = n*qunit + qpwm*pwm[c] + 0.5*qtrims*(trima[c] + trimb[c]) + qquarter*quarter[c]
      let lsb = qunit*n/8
      let error = (charge[c] - predicted)/lsb
      let measured = charge[c]
      echo "cycle $&c, N = $&n: charge $&measured C, counted $&predicted C, $&error LSB apart"
      if abs(error) gt worst_charge
        let worst_charge = abs(error)
      end
    end
    let c = c + 1
  end

  * WINDOW LENGTHS
  * Each window that turns on at the start of a cycle is timed on its switch gate at half its swing. A
  * window of a whole cycle runs on through the next cycle's count. A window that is not where the plan
  * puts it is counted as missed.
  let worst_window = 0
  let windows = 0
  let missed = 0
  let c = 1
  while c lt cycles - 1
    let from = start[c]
    let count = pwm[c]
    if (count gt 0) & (pwm[c - 1] lt size[c - 1])
      let length = count + (count ge size[c])*pwm[c + 1]
      let tr = -1
      let tf = -1
      meas tran tr when v(xfine.pon)=$&vh rise=1 td=$&from > /dev/null
      meas tran tf when v(xfine.pon)=$&vh fall=1 td=$&tr > /dev/null
      if (tr lt from) | (tr gt from + state) | (tf lt tr)
        let missed = missed + 1
      else
        let error = abs(tf - tr - length*state)
        let windows = windows + 1
        if error gt 0.5*state
          let missed = missed + 1
        else
          if error gt worst_window
            let worst_window = error
          end
        end
      end
    end
    let count = trima[c]
    if (count gt 0) & (trima[c - 1] lt size[c - 1])
      let length = count + (count ge size[c])*trima[c + 1]
      let tr = -1
      let tf = -1
      meas tran tr when v(xfine.aon)=$&vhs rise=1 td=$&from > /dev/null
      meas tran tf when v(xfine.aon)=$&vhs fall=1 td=$&tr > /dev/null
      if (tr lt from) | (tr gt from + state) | (tf lt tr)
        let missed = missed + 1
      else
        let error = abs(tf - tr - length*state)
        let windows = windows + 1
        if error gt 0.5*state
          let missed = missed + 1
        else
          if error gt worst_window
            let worst_window = error
          end
        end
      end
    end
    let count = trimb[c]
    if (count gt 0) & (trimb[c - 1] lt size[c - 1])
      let length = count + (count ge size[c])*trimb[c + 1]
      let tr = -1
      let tf = -1
      meas tran tr when v(xfine.bon)=$&vhs rise=1 td=$&from > /dev/null
      meas tran tf when v(xfine.bon)=$&vhs fall=1 td=$&tr > /dev/null
      if (tr lt from) | (tr gt from + state) | (tf lt tr)
        let missed = missed + 1
      else
        let error = abs(tf - tr - length*state)
        let windows = windows + 1
        if error gt 0.5*state
          let missed = missed + 1
        else
          if error gt worst_window
            let worst_window = error
          end
        end
      end
    end
    let count = quarter[c]
    if (count gt 0) & (quarter[c - 1] lt size[c - 1])
      let length = count + (count ge size[c])*quarter[c + 1]
      let tr = -1
      let tf = -1
      meas tran tr when v(xfine.qon)=$&vhs rise=1 td=$&from > /dev/null
      meas tran tf when v(xfine.qon)=$&vhs fall=1 td=$&tr > /dev/null
      if (tr lt from) | (tr gt from + state) | (tf lt tr)
        let missed = missed + 1
      else
        let error = abs(tf - tr - length*state)
        let windows = windows + 1
        if error gt 0.5*state
          let missed = missed + 1
        else
          if error gt worst_window
            let worst_window = error
          end
        end
      end
    end
    let c = c + 1
  end

  let i_band_ua = iband*1e6
  let i_unit_pct = 100*qunit/state/iband
  let i_pwm_pct = 100*qpwm/state/iband
  let i_trim_pct = 50*qtrims/state/iband
  let i_quarter_pct = 100*qquarter/state/iband
  let charge_err_lsb = worst_charge
  let window_err_ps = worst_window*1e12
  echo "$&windows windows timed"
  echo "i_band_ua = $&i_band_ua"
  echo "i_unit_pct = $&i_unit_pct"
  echo "i_pwm_pct = $&i_pwm_pct"
  echo "i_trim_pct = $&i_trim_pct"
  echo "i_quarter_pct = $&i_quarter_pct"
  echo "pwm_window_states = $&pwm_states"
  echo "window_misses = $&missed"
  echo "window_err_ps = $&window_err_ps"
  echo "charge_err_lsb = $&charge_err_lsb"
end
.endc

.end
