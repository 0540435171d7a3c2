.subckt bias_bmult VDD VSS en nbias ready

* ENABLE
xm1 enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 pg en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 nraw enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long pull-down, so its leakage through the filter resistor stays in the microvolts at 125 C
xm6 nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BETA MULTIPLIER CORE
* K = 4 and 20 uA a branch. gm(xm7) = 2(1 - 1/sqrt(K))/R = 1/R, so about 8.6 kOhm at an overdrive
* of about 0.4 V. The length of xr1 trims the reference device to 5 uA at tt.
xm7 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 pg ng ns VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The kit's xhigh_po has a voltage-dependent body, and with it the operating point can settle with ns
* at megavolts and the core off. high_po is a plain resistor and has no such solution.
xr1 ns VSS VSS sky130_fd_pr__res_high_po_1p41 l=35.94
* PMOS unit w=1 l=2 carries 2.5 uA at an overdrive of about 0.35 V
xm9 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* st is pulled up while the core is off and pulls pg to VSS until ng turns xm12 on. Injecting from pg
* into ng instead can hold both nodes together in subthreshold at ss and -40 C.
xm11 st enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 st ng VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 st enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 pg st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DIODE
* ten reference devices at 5 uA each, fed by 20 PMOS units (2.5 x the core branch)
xm15 nraw pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 nraw nraw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FILTER
* 0.99 MOhm and 6 pF with 5.4 pF of DAC gates (band 2.9 pF, fine 2.4 pF) put the corner near 14 kHz.
* The MIM keeps the corner between 10 and 20 kHz for a load 1 pF either side of that.
xr2 nraw nbias VSS sky130_fd_pr__res_xhigh_po_0p35 l=134.2
xc1 nbias VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
* Bypass until ready. Near 1 V both halves are weak (18 kOhm um at tt, 10 to 15 kOhm um at the
* corners), so each is 8 um wide for about 2 kOhm against the 11 pF.
xm17 nraw readyb nbias VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm18 nraw ready nbias VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* READY TIMER
* one PMOS unit (2.5 uA) charges 2.2 pF past the Schmitt trigger's upper threshold in about 1 us
xm19 tc pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 tc VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xm20 tc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SCHMITT TRIGGER
xm21 sp tc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm22 sch tc sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm23 sp sch VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm24 sch tc sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm25 sn tc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm26 sn sch VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
xm27 ready sch VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm28 ready sch VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm29 readyb ready VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm30 readyb ready VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_bmult
