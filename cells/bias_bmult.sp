.subckt bias_bmult VDD VSS en nbias ready

* ENABLE
xm1 enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 pg en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 nraw enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long pull-down, so its leakage through the filter resistor drops no more than 0.3 mV at 125 C
xm6 nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PTAT CORE
* Beta multiplier in weak inversion, 4 uA a branch at 27 C, so ns = n VT ln 8 (72 mV at 27 C). L = 2 keeps
* the flicker of xm7 near that of the previous core, and the core still starts in about 0.2 us.
xm7 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm8 pg ng ns VSS sky130_fd_pr__nfet_01v8 w=40 l=2 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1 ns VSS VSS sky130_fd_pr__res_high_po_1p41 l=75
* PMOS unit w=2 l=2 at 1 uA, shared with the output chain
xm9 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* st stays high until nraw is within about 0.2 V of its final value, because xm12 is a reference device
* that must sink the 0.7 uA of xm11. Meanwhile xm16 charges the filter capacitor.
xm11 st enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 st nraw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 st enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 stb st VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 stb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 nraw stb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sc pulls pg down until ng reaches about 0.5 V
xm17 sc enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 sc ng VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm19 sc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm20 scb sc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm21 scb sc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm22 pg sc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
* nraw = (1 + R2/R3) Vgs(xm25) + R2 (I(xm26) + I(xm27)). The first term follows the reference device's
* threshold over process and falls with temperature, R2 I(xm26) is a PTAT resistor ratio, and R2 I(xm27)
* rises with the resistor corner to cancel the fall of Vgs(xm25) when the chain current falls.
xm23 cd pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=60 mult=60 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Open while sc is high, because pg dips well below its final value during the kick. It closes with pg
* still about 0.2 V low, so nraw overshoots by about 0.2 V and recovers in 0.4 us.
xm24 nraw sc cd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 nraw sg VSS sky130_fd_pr__res_high_po_1p41 l=76.4
xr3 sg VSS VSS sky130_fd_pr__res_high_po_1p41 l=484
* W = 0.5 um (not 1 um) gives a threshold shift over process that, times 1 + R2/R3, matches the shift of
* the reference device at 5 uA. Keep W inside the model bin 0.42 to 0.55 um, because the shift jumps at
* 0.55 um.
xm25 nraw sg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=257 mult=257 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.93 of the core current, twice
xm26 sg ng VSS VSS sky130_fd_pr__nfet_01v8 w=37.2 l=2 m=2 mult=2 ad=10.788 as=10.788 pd=74.98 ps=74.98
* Sense device at the reference device's bias (5.6 uA). This is positive feedback with a loop gain of about
* 0.4, and xm28 caps its current near 2.3 times its own, because without the cap nraw could hold at 1.3 to
* 1.4 V with xm27 in strong inversion (ff, -40 C, high R and C).
xm27 sg nraw sx VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm28 sx ng VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* FILTER
* 2.4 MOhm and 14 pF with 3.5 to 6 pF of band DAC gates keep the corner in 2.6 to 4.8 kHz over the
* corners and crossings. The core's channel noise near the loop's 1 MHz falls only as 1/f above the
* corner, and with a 0.61 MOhm resistor it was some ten times its share of the jitter. The two MIM
* layers are stacked on one footprint.
xr4 nraw nbias VSS sky130_fd_pr__res_xhigh_po_0p35 l=334
xc1 nbias VSS sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xc2 nbias VSS sky130_fd_pr__cap_mim_m3_2 w=59 l=59
* Bypass until ready. The PMOS is lvt because near 1 V a regular 8/0.15 pair measured 32 kOhm at ss,
* -40 C and 1.71 V, and the bypass then released nbias unsettled.
xm29 nraw readyb nbias VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm30 nraw ready nbias VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* READY TIMER
* tc is held at VDD until both start-up detectors release, then a reference device discharges 4.4 pF to
* the Schmitt trigger's lower threshold in about 0.8 us. Its current is the bias current itself, so the
* delay does not follow temperature or the resistor corner.
xm31 tc en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm32 tc stb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm33 tc scb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 tc VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xc4 tc VSS sky130_fd_pr__cap_mim_m3_2 w=33 l=33
xm34 tc nraw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SCHMITT TRIGGER
xm35 hp tc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm36 sch tc hp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm37 hp sch VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm38 sch tc hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm39 hn tc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm40 hn sch VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
xm41 readyb sch VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm42 readyb sch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm43 ready readyb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm44 ready readyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE ESTIMATES
* ng and pg run from the core to the output chain and the start-up, nraw to the filter and the bypass
cwng ng VSS 5f
cwpg pg VSS 5f
cwnraw nraw VSS 5f
cwns ns VSS 2f
cwsg sg VSS 2f
cwsx sx VSS 1f
cwcd cd VSS 1f
cwenb enb VSS 2f
cwst st VSS 1f
cwstb stb VSS 1f
cwsc sc VSS 1f
cwscb scb VSS 1f
cwhp hp VSS 0.5f
cwhn hn VSS 0.5f
cwsch sch VSS 1f
cwreadyb readyb VSS 1f

.ends bias_bmult
