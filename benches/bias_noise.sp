bias_bmult filter corner and nbias noise after ready

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* ENABLE HELD HIGH
* In the operating point the timer capacitor is charged, so ready is high and the bypass is open.
ven enin 0 {vdd}
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* BLOCK
x1 vdd 0 en nbias ready bias_bmult

* LOADS
* stands for the gates of every DAC current source on nbias, 5.4 pF (band DAC 2.9 pF, fine DAC 2.4 pF)
xload 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=9 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xready ready 0 0 vdrv vdrv readyout sky130_fd_sc_hd__buf_1

.control
op
let ready_high = v(ready) gt 0.5*v(vdd)
set ready_high = "$&ready_high"

* FILTER TRANSFER
* The supply moves the core's output diode node, and the ratio of nbias to that node is the filter alone.
alter vdd acmag=1
ac dec 50 100 10meg
let transfer = mag(v(nbias)/v(x1.nraw))
let corner_level = transfer[0]/sqrt(2)
meas ac f_corner when transfer=$&corner_level fall=1 > /dev/null
let filter_corner_khz = f_corner/1e3
set filter_corner_khz = "$&filter_corner_khz"

* NOISE AT 1 MHZ
noise v(nbias) vdd lin 1 1meg 1meg
setplot noise1
let nbias_noise_nv = onoise_spectrum*1e9

if $ready_high
  echo "filter_corner_khz = $filter_corner_khz"
  echo "nbias_noise_nv = $&nbias_noise_nv"
else
  echo "ready is low in the operating point"
end
.endc

.end
