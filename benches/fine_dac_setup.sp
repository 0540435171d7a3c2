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
* gives that edge at tper = 1.25 ns (clock() in benches/stimulus.py).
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

* CODE LEVELS
* Bits that never change share one kit buffer for each level.
vhigh chigh 0 {vdd}
xbhigh chigh 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* BLOCKS
xband vdd 0 nbias fb low high low high low low low iband icopy dco_band_dac
xfine vdd 0 icopy fb k4 low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low th0
+ m3 m2 m1 m0 j4 j3 j2 j1 j0 u4 u3 u2 u1 u0 s43 s42 s41 s40 ifine dco_fine_dac
cicopy icopy 0 10f
