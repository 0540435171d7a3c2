bias_bmult filter corner and nbias noise after ready

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* ENABLE HELD HIGH
* In the operating point the timer capacitor is discharged, so ready is high and the bypass is open.
ven enin 0 {vdd}
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* BLOCK
x1 vdd 0 en nbias ready bias_bmult

* LOADS
* The band DAC's current-source gates are the only load on nbias. The gate length sets the load to 3.5, 4.5
* or 6 pF (about 7.6 fF/um2), and the corner is printed for each.
.param load_l = 7.5
xload 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l={load_l} m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xready ready 0 0 vdrv vdrv readyout sky130_fd_sc_hd__buf_1

.control
op
let ready_high = v(ready) gt 0.5*v(vdd)
if ready_high eq 0
  echo "ready is low in the operating point"
  quit 1
end

* FILTER TRANSFER
* The supply moves the core's output node, and the ratio of nbias to that node is the filter alone.
foreach length 5.75 7.5 9.9
  alterparam load_l = $length
  reset
  alter vdd acmag=1
  ac dec 50 100 10meg
  let transfer = mag(v(nbias)/v(x1.nraw))
  let corner_level = transfer[0]/sqrt(2)
  meas ac f_corner when transfer=$&corner_level fall=1 > /dev/null
  let filter_corner_khz = f_corner/1e3
  echo "filter_corner_khz = $&filter_corner_khz"
  destroy all
end

* NOISE AT THE 4.5 PF LOAD
alterparam load_l = 7.5
reset
alter vdd acmag=1
noise v(nbias) vdd dec 20 10k 25meg
setplot noise2
let bias_noise_uv = onoise_total*1e6
echo "bias_noise_uv = $&bias_noise_uv"
noise v(nbias) vdd lin 1 1meg 1meg
setplot noise3
let nbias_noise_nv = onoise_spectrum*1e9
echo "nbias_noise_nv = $&nbias_noise_nv"
.endc

.end
