fine_dac: dco_fine_dac at 800 MHz, N = 16

.param tper=1.25n edge=60p
.options method=trap

vdd vdd 0 {vdd}
vfine vdd vdd_dac 0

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
* Codes are set with alter because each reset parses the netlist again (about 100 s).
vth0 cth0 0 dc 0
vth1 cth1 0 dc 0
vth2 cth2 0 dc 0
vth3 cth3 0 dc 0
vth4 cth4 0 dc 0
vth5 cth5 0 dc 0
vth6 cth6 0 dc 0
vth7 cth7 0 dc 0
vth8 cth8 0 dc 0
vth9 cth9 0 dc 0
vth10 cth10 0 dc 0
vth11 cth11 0 dc 0
vth12 cth12 0 dc 0
vth13 cth13 0 dc 0
vth14 cth14 0 dc 0
vth15 cth15 0 dc 0
vth16 cth16 0 dc 0
vth17 cth17 0 dc 0
vth18 cth18 0 dc 0
vth19 cth19 0 dc 0
vth20 cth20 0 dc 0
vth21 cth21 0 dc 0
vth22 cth22 0 dc 0
vth23 cth23 0 dc 0
vth24 cth24 0 dc 0
vth25 cth25 0 dc 0
vth26 cth26 0 dc 0
vth27 cth27 0 dc 0
vth28 cth28 0 dc 0
vth29 cth29 0 dc 0
vth30 cth30 0 dc 0
vm0 cm0 0 dc 0
vm1 cm1 0 dc 0
vm2 cm2 0 dc 0
vm3 cm3 0 dc 0
vj0 cj0 0 dc 0
vj1 cj1 0 dc 0
vj2 cj2 0 dc 0
vj3 cj3 0 dc 0
vj4 cj4 0 dc 0
xbth0 cth0 0 0 vdd vdd th0 sky130_fd_sc_hd__buf_1
xbth1 cth1 0 0 vdd vdd th1 sky130_fd_sc_hd__buf_1
xbth2 cth2 0 0 vdd vdd th2 sky130_fd_sc_hd__buf_1
xbth3 cth3 0 0 vdd vdd th3 sky130_fd_sc_hd__buf_1
xbth4 cth4 0 0 vdd vdd th4 sky130_fd_sc_hd__buf_1
xbth5 cth5 0 0 vdd vdd th5 sky130_fd_sc_hd__buf_1
xbth6 cth6 0 0 vdd vdd th6 sky130_fd_sc_hd__buf_1
xbth7 cth7 0 0 vdd vdd th7 sky130_fd_sc_hd__buf_1
xbth8 cth8 0 0 vdd vdd th8 sky130_fd_sc_hd__buf_1
xbth9 cth9 0 0 vdd vdd th9 sky130_fd_sc_hd__buf_1
xbth10 cth10 0 0 vdd vdd th10 sky130_fd_sc_hd__buf_1
xbth11 cth11 0 0 vdd vdd th11 sky130_fd_sc_hd__buf_1
xbth12 cth12 0 0 vdd vdd th12 sky130_fd_sc_hd__buf_1
xbth13 cth13 0 0 vdd vdd th13 sky130_fd_sc_hd__buf_1
xbth14 cth14 0 0 vdd vdd th14 sky130_fd_sc_hd__buf_1
xbth15 cth15 0 0 vdd vdd th15 sky130_fd_sc_hd__buf_1
xbth16 cth16 0 0 vdd vdd th16 sky130_fd_sc_hd__buf_1
xbth17 cth17 0 0 vdd vdd th17 sky130_fd_sc_hd__buf_1
xbth18 cth18 0 0 vdd vdd th18 sky130_fd_sc_hd__buf_1
xbth19 cth19 0 0 vdd vdd th19 sky130_fd_sc_hd__buf_1
xbth20 cth20 0 0 vdd vdd th20 sky130_fd_sc_hd__buf_1
xbth21 cth21 0 0 vdd vdd th21 sky130_fd_sc_hd__buf_1
xbth22 cth22 0 0 vdd vdd th22 sky130_fd_sc_hd__buf_1
xbth23 cth23 0 0 vdd vdd th23 sky130_fd_sc_hd__buf_1
xbth24 cth24 0 0 vdd vdd th24 sky130_fd_sc_hd__buf_1
xbth25 cth25 0 0 vdd vdd th25 sky130_fd_sc_hd__buf_1
xbth26 cth26 0 0 vdd vdd th26 sky130_fd_sc_hd__buf_1
xbth27 cth27 0 0 vdd vdd th27 sky130_fd_sc_hd__buf_1
xbth28 cth28 0 0 vdd vdd th28 sky130_fd_sc_hd__buf_1
xbth29 cth29 0 0 vdd vdd th29 sky130_fd_sc_hd__buf_1
xbth30 cth30 0 0 vdd vdd th30 sky130_fd_sc_hd__buf_1
xbm0 cm0 0 0 vdd vdd m0 sky130_fd_sc_hd__buf_1
xbm1 cm1 0 0 vdd vdd m1 sky130_fd_sc_hd__buf_1
xbm2 cm2 0 0 vdd vdd m2 sky130_fd_sc_hd__buf_1
xbm3 cm3 0 0 vdd vdd m3 sky130_fd_sc_hd__buf_1
xbj0 cj0 0 0 vdd vdd j0 sky130_fd_sc_hd__buf_1
xbj1 cj1 0 0 vdd vdd j1 sky130_fd_sc_hd__buf_1
xbj2 cj2 0 0 vdd vdd j2 sky130_fd_sc_hd__buf_1
xbj3 cj3 0 0 vdd vdd j3 sky130_fd_sc_hd__buf_1
xbj4 cj4 0 0 vdd vdd j4 sky130_fd_sc_hd__buf_1

* DAC
xdac vdd_dac 0 nbias ld th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 m3 m2 m1 m0 j4 j3 j2 j1 j0 s3 s2 s1 s0 iout dco_fine_dac

.control
option klu
save i(vsense) i(vfine) vdd xdac.pon xdac.poff xdac.aon xdac.aoff xdac.bon xdac.boff
let state = 1.25e-9
let period = 16*state
let from = 1.5*state
let to = from + period
let fall_after = 1.75*state
let rise_after = 16.75*state

* ZERO, UNIT AND TRIM CELL
* Each code starts from its operating point with the latches open. The window state is unknown until the
* first wrap, so the charge is integrated from half a state after it, which still spans one whole period.
* With j = 31 trim B is off in state 15 and A is on throughout, so one trim cell is the current at the end
* of state 14 less that at the end of state 15.
tran 6.25p 22.5n 0 6.25p
meas tran charge integ i(vsense) from=$&from to=$&to > /dev/null
set q_zero = "$&charge"
let high = v(vdd)[0]
set high = "$&high"

foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alter vth$bit dc=$high
end
tran 6.25p 22.5n 0 6.25p
meas tran charge integ i(vsense) from=$&from to=$&to > /dev/null
set q_units = "$&charge"

foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alter vth$bit dc=0
end
foreach bit 0 1 2 3 4
  alter vj$bit dc=$high
end
tran 6.25p 22.5n 0 6.25p
meas tran charge integ i(vsense) from=$&from to=$&to > /dev/null
set q_trims = "$&charge"
meas tran both avg i(vsense) from=19.8n to=20n > /dev/null
meas tran one avg i(vsense) from=21.05n to=21.25n > /dev/null
let lsb = both - one
set lsb = "$&lsb"

let unit = ($q_units - $q_zero)/(31*period)
set unit = "$&unit"
echo "charge per divider cycle in C: zero $q_zero, t 31 $q_units, j 31 $q_trims"

* WINDOW LENGTHS
* Each window is timed where its switch gates cross, as the period less the gap from its first falling
* crossing after the wrap to its rising crossing at the next wrap.
set worst = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vth$bit dc=$high
end
alter vm3 dc=$high
foreach bit 0 1 2 3
  alter vj$bit dc=0
end
tran 6.25p 22.5n 0 6.25p
meas tran charge integ i(vsense) from=$&from to=$&to > /dev/null
echo "charge per divider cycle in C: t 16 m 8 j 16 $&charge"
meas tran supply integ i(vfine) from=$&from to=$&to > /dev/null
let power = v(vdd)[0]*(charge + supply)/period
set power = "$&power"
let cross = v(xdac.pon) - v(xdac.poff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 8*state
echo "window pwm, 8 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end
let cross = v(xdac.aon) - v(xdac.aoff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 8*state
echo "window trim A, 8 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end
let cross = v(xdac.bon) - v(xdac.boff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 8*state
echo "window trim B, 8 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end

foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vth$bit dc=0
end
foreach bit 0 1 2
  alter vm$bit dc=$high
end
alter vj1 dc=$high
alter vj4 dc=0
tran 6.25p 22.5n 0 6.25p
meas tran charge integ i(vsense) from=$&from to=$&to > /dev/null
echo "charge per divider cycle in C: t 0 m 15 j 2 $&charge"
let cross = v(xdac.pon) - v(xdac.poff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 15*state
echo "window pwm, 15 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end
let cross = v(xdac.aon) - v(xdac.aoff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 1*state
echo "window trim A, 1 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end
let cross = v(xdac.bon) - v(xdac.boff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 1*state
echo "window trim B, 1 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end

foreach bit 1 2 3
  alter vm$bit dc=0
end
foreach bit 2 3 4
  alter vj$bit dc=$high
end
tran 6.25p 22.5n 0 6.25p
meas tran charge integ i(vsense) from=$&from to=$&to > /dev/null
echo "charge per divider cycle in C: t 0 m 1 j 30 $&charge"
let cross = v(xdac.pon) - v(xdac.poff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 1*state
echo "window pwm, 1 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end
let cross = v(xdac.aon) - v(xdac.aoff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 15*state
echo "window trim A, 15 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end
let cross = v(xdac.bon) - v(xdac.boff)
meas tran gap trig cross val=0 fall=1 td=$&fall_after targ cross val=0 rise=1 td=$&rise_after > /dev/null
let error = period - gap - 15*state
echo "window trim B, 15 states: error $&error s"
if abs(error) > $worst
  let worst = abs(error)
  set worst = "$&worst"
end

let i_unit_ua = $unit*1e6
let i_lsb_ua = $lsb*1e6
let window_err_ps = $worst*1e12
let dac_power_mw = $power*1e3
echo "i_unit_ua = $&i_unit_ua"
echo "i_lsb_ua = $&i_lsb_ua"
echo "window_err_ps = $&window_err_ps"
echo "dac_power_mw = $&dac_power_mw"
.endc

.end
