bias_bmult start-up, settling and bypass release

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* ENABLE DRIVE
ven enin 0 pulse(0 {vdd} 100n 60p 60p 10u 20u)
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* BLOCK
x1 vdd 0 en nbias ready bias_bmult

* LOADS
* The band DAC's current-source gates are the only load on nbias, about 4.5 pF. This one is 6 pF, the top
* of the range the filter is designed for, because it settles slowest.
xload 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=9.9 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xready ready 0 0 vdrv vdrv readyout sky130_fd_sc_hd__buf_1
xref dref nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref dref 0 0.8

.option method=trap
.save v(vdd) v(en) v(ready) v(nbias) i(vdd) i(vref)

.control
tran 1n 4u 0 1n

meas tran t_en when v(en)=0.9 rise=1 > /dev/null
meas tran t_rdy when v(ready)=0.9 rise=1 > /dev/null
meas tran v_end find v(nbias) at=3.99u > /dev/null
meas tran i_end find i(vref) at=3.99u > /dev/null
let t_before = t_rdy - 5n
let t_after = t_rdy + 50n
meas tran v_before find v(nbias) at=$&t_before > /dev/null
meas tran v_after find v(nbias) at=$&t_after > /dev/null
let p_vdd = -v(vdd) * i(vdd)
meas tran p_avg avg p_vdd from=3.5u to=4u > /dev/null

* nbias starts at 0 V, so its distance from the end value always crosses 1 mV at least once
let distance = abs(v(nbias) - v_end)
meas tran t_in when distance=1m cross=last > /dev/null

let i_ref_ua = -i_end * 1e6
let t_ready_us = (t_rdy - t_en) * 1e6
let t_settle_us = (t_in - t_en) * 1e6
let nbias_step_mv = (v_after - v_before) * 1e3
let bias_power_mw = p_avg * 1e3
echo "i_ref_ua = $&i_ref_ua"
echo "t_ready_us = $&t_ready_us"
echo "t_settle_us = $&t_settle_us"
echo "nbias_step_mv = $&nbias_step_mv"
echo "bias_power_mw = $&bias_power_mw"
.endc

.end
