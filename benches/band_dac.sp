dco_band_dac code sweep and latch hold

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vring vring 0 {vdd}

* BIAS
ven enin 0 {vdd}
xbufen enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nbias ready bias_bmult
xready ready 0 0 vdrv vdrv readyout sky130_fd_sc_hd__buf_1
* stands for the fine DAC's current source gates on nbias, 2.4 pF
xfine 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CODE AND LOAD INPUTS
* The code steps from first to next at 20 ns while ld is low, and ld is high for one 800 MHz cycle
* at 60 ns. The operating point is taken with ld high, so it loads the first code.
.param first5=0 first4=0 first3=0 first2=0 first1=0 first0=0
.param next5=0 next4=0 next3=0 next2=0 next1=0 next0=0
vb5 b5in 0 pwl(0 {vdd*first5} 20n {vdd*first5} 20.06n {vdd*next5})
vb4 b4in 0 pwl(0 {vdd*first4} 20n {vdd*first4} 20.06n {vdd*next4})
vb3 b3in 0 pwl(0 {vdd*first3} 20n {vdd*first3} 20.06n {vdd*next3})
vb2 b2in 0 pwl(0 {vdd*first2} 20n {vdd*first2} 20.06n {vdd*next2})
vb1 b1in 0 pwl(0 {vdd*first1} 20n {vdd*first1} 20.06n {vdd*next1})
vb0 b0in 0 pwl(0 {vdd*first0} 20n {vdd*first0} 20.06n {vdd*next0})
vld ldin 0 pwl(0 {vdd} 5n {vdd} 5.06n 0 60n 0 60.06n {vdd} 61.25n {vdd} 61.31n 0)
xbuf5 b5in 0 0 vdrv vdrv b5 sky130_fd_sc_hd__buf_1
xbuf4 b4in 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_1
xbuf3 b3in 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_1
xbuf2 b2in 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_1
xbuf1 b1in 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_1
xbuf0 b0in 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_1
xbufld ldin 0 0 vdrv vdrv ld sky130_fd_sc_hd__buf_2

* BLOCK
x1 vdd 0 nbias ld b5 b4 b3 b2 b1 b0 iout dco_band_dac

* RING STARVE NODE
* Stands for the ring's istarve diode, about 0.97 V at 0.5 mA at tt. It is at minimum length because
* pfet_01v8 has a threshold near 0.95 V at l = 0.3 and would need several hundred um to reach 1 V there.
xdiode iout iout vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* stands for the ring's decap and starve gates on istarve, about 20 pF
xdecap iout vring sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.option method=trap

.control
* CODE SWEEP
let currents = vector(64)
let code = 0
while code lt 64
  let rest = code
  let bit5 = rest ge 32
  let rest = rest - 32*bit5
  let bit4 = rest ge 16
  let rest = rest - 16*bit4
  let bit3 = rest ge 8
  let rest = rest - 8*bit3
  let bit2 = rest ge 4
  let rest = rest - 4*bit2
  let bit1 = rest ge 2
  let bit0 = rest - 2*bit1
  alterparam first5 = $&bit5
  alterparam first4 = $&bit4
  alterparam first3 = $&bit3
  alterparam first2 = $&bit2
  alterparam first1 = $&bit1
  alterparam first0 = $&bit0
  alterparam next5 = $&bit5
  alterparam next4 = $&bit4
  alterparam next3 = $&bit3
  alterparam next2 = $&bit2
  alterparam next1 = $&bit1
  alterparam next0 = $&bit0
  reset
  op
  let currents[code] = -i(vring)
  destroy
  let code = code + 1
end

let lsb = (currents[63] - currents[0])/63
let steps = currents[1,63] - currents[0,62]
let dnl = abs(steps/lsb - 1)
let i_base_ua = currents[0]*1e6
let i_step_ua = lsb*1e6
let i_full_ua = currents[63]*1e6
let dnl_max_lsb = vecmax(dnl)
set i_base_ua = "$&i_base_ua"
set i_step_ua = "$&i_step_ua"
set i_full_ua = "$&i_full_ua"
set dnl_max_lsb = "$&dnl_max_lsb"
set lsb = "$&lsb"

* LATCH HOLD
* 31 to 32 toggles every bit. The current must hold while ld is low and rise by one step after
* the ld pulse.
alterparam first5 = 0
alterparam first4 = 1
alterparam first3 = 1
alterparam first2 = 1
alterparam first1 = 1
alterparam first0 = 1
alterparam next5 = 1
alterparam next4 = 0
alterparam next3 = 0
alterparam next2 = 0
alterparam next1 = 0
alterparam next0 = 0
reset
save i(vring) v(ld) v(iout) v(nbias)
tran 10p 150n 0 10p
let iload = -i(vring)
meas tran i_first find iload at=18n > /dev/null
meas tran i_held_max max iload from=20n to=59n > /dev/null
meas tran i_held_min min iload from=20n to=59n > /dev/null
meas tran i_loaded find iload at=150n > /dev/null
let held = max(abs(i_held_max - i_first), abs(i_held_min - i_first)) lt 0.5*$lsb
let loaded = abs((i_loaded - i_first)/$lsb - 1) lt 0.5
let latch_ok = held and loaded

echo "i_base_ua = $i_base_ua"
echo "i_step_ua = $i_step_ua"
echo "i_full_ua = $i_full_ua"
echo "dnl_max_lsb = $dnl_max_lsb"
echo "latch_ok = $&latch_ok"
.endc

.end
