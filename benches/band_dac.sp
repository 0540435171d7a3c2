dco_band_dac code sweep, copy ratio and latch hold

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vring vring 0 {vdd}

* BIAS
ven enin 0 {vdd}
xbufen enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nbias ready bias_bmult
xready ready 0 0 vdrv vdrv readyout sky130_fd_sc_hd__buf_1

* CODE AND LOAD INPUTS
* The sweep sets each code at the operating point, which is taken with ld high. The latch test then steps
* the code from 63 to 64 at 20 ns while ld is low, and ld is high for one 800 MHz cycle at 60 ns.
vb6 b6in 0 pwl(0 0 1 0)
vb5 b5in 0 pwl(0 0 1 0)
vb4 b4in 0 pwl(0 0 1 0)
vb3 b3in 0 pwl(0 0 1 0)
vb2 b2in 0 pwl(0 0 1 0)
vb1 b1in 0 pwl(0 0 1 0)
vb0 b0in 0 pwl(0 0 1 0)
vld ldin 0 pwl(0 {vdd} 5n {vdd} 5.06n 0 60n 0 60.06n {vdd} 61.25n {vdd} 61.31n 0)
xbuf6 b6in 0 0 vdrv vdrv b6 sky130_fd_sc_hd__buf_1
xbuf5 b5in 0 0 vdrv vdrv b5 sky130_fd_sc_hd__buf_1
xbuf4 b4in 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_1
xbuf3 b3in 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_1
xbuf2 b2in 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_1
xbuf1 b1in 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_1
xbuf0 b0in 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_1
xbufld ldin 0 0 vdrv vdrv ld sky130_fd_sc_hd__buf_2

* BLOCK
x1 vdd 0 nbias ld b6 b5 b4 b3 b2 b1 b0 iout icopy dco_band_dac

* RING STARVE NODE
* The ring's starve diode and decap at their own sizes
xdiode iout iout vring vring sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdecap vring iout vring vring sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=84 mult=84 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FINE DAC COPY INPUT
* The fine DAC's copy diode at its own size, and the gates of its two mirrors as a capacitor to VDD
vcopy copyin icopy 0
xcopyd copyin copyin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcopyg vdd copyin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

.option method=trap

.control
* CODE SWEEP
op
let high = v(vdd)
set high = "$&high"
setplot const
destroy all
let currents = vector(128)
let copies = vector(128)
let code = 0
while code lt 128
  let rest = code
  let on = rest ge 64
  let rest = rest - 64*on
  let level = on*$high
  alter @vb6[pwl] = [ 0 $&level 1 $&level ]
  let on = rest ge 32
  let rest = rest - 32*on
  let level = on*$high
  alter @vb5[pwl] = [ 0 $&level 1 $&level ]
  let on = rest ge 16
  let rest = rest - 16*on
  let level = on*$high
  alter @vb4[pwl] = [ 0 $&level 1 $&level ]
  let on = rest ge 8
  let rest = rest - 8*on
  let level = on*$high
  alter @vb3[pwl] = [ 0 $&level 1 $&level ]
  let on = rest ge 4
  let rest = rest - 4*on
  let level = on*$high
  alter @vb2[pwl] = [ 0 $&level 1 $&level ]
  let on = rest ge 2
  let rest = rest - 2*on
  let level = on*$high
  alter @vb1[pwl] = [ 0 $&level 1 $&level ]
  let on = rest ge 1
  let rest = rest - 1*on
  let level = on*$high
  alter @vb0[pwl] = [ 0 $&level 1 $&level ]
  op
  let band = -i(vring)
  let copy = i(vcopy)
  set band = "$&band"
  set copy = "$&copy"
  setplot const
  destroy all
  let currents[code] = $band
  let copies[code] = $copy
  let code = code + 1
end

let lsb = (currents[127] - currents[0])/127
let steps = currents[1,127] - currents[0,126]
let dnl = abs(steps/lsb - 1)
let ratio = 16*copies/currents
let copy_error = abs(ratio - 1)
let i_base_ua = currents[0]*1e6
let i_step_ua = lsb*1e6
let i_full_ua = currents[127]*1e6
let dnl_max_steps = vecmax(dnl)
let copy_err_pct = 100*vecmax(copy_error)
set i_base_ua = "$&i_base_ua"
set i_step_ua = "$&i_step_ua"
set i_full_ua = "$&i_full_ua"
set dnl_max_steps = "$&dnl_max_steps"
set copy_err_pct = "$&copy_err_pct"
set lsb = "$&lsb"

* LATCH HOLD
* 63 to 64 toggles every bit. The current must hold while ld is low and rise by one step after
* the ld pulse.
alter @vb6[pwl] = [ 0 0 20n 0 20.06n $high ]
alter @vb5[pwl] = [ 0 $high 20n $high 20.06n 0 ]
alter @vb4[pwl] = [ 0 $high 20n $high 20.06n 0 ]
alter @vb3[pwl] = [ 0 $high 20n $high 20.06n 0 ]
alter @vb2[pwl] = [ 0 $high 20n $high 20.06n 0 ]
alter @vb1[pwl] = [ 0 $high 20n $high 20.06n 0 ]
alter @vb0[pwl] = [ 0 $high 20n $high 20.06n 0 ]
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
echo "dnl_max_steps = $dnl_max_steps"
echo "copy_err_pct = $copy_err_pct"
echo "latch_ok = $&latch_ok"
.endc

.end
