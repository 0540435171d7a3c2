.subckt dco_band_dac VDD VSS nbias ld b5 b4 b3 b2 b1 b0 iout

* LOAD ENABLE
* ld is buffered once so the divider sees a single inverter
xm1 ldb ld VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 ldb ld VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 ldt ldb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm4 ldt ldb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* LATCHES
xl5 VDD VSS ldt ldb b5 q5 qb5 dco_band_latch
xl4 VDD VSS ldt ldb b4 q4 qb4 dco_band_latch
xl3 VDD VSS ldt ldb b3 q3 qb3 dco_band_latch
xl2 VDD VSS ldt ldb b2 q2 qb2 dco_band_latch
xl1 VDD VSS ldt ldb b1 q1 qb1 dco_band_latch
xl0 VDD VSS ldt ldb b0 q0 qb0 dco_band_latch

* CURRENT SOURCES
* The unit is w=1.12 l=4, 1.12 reference devices or 5.6 uA at nbias, with an overdrive of 0.44 V at tt.
* The multiplier m sets each current, so a rescale changes w here or the base count.
xm5 iout nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=4 m=50 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xm6 d5 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=4 m=32 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xm7 d4 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=4 m=16 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xm8 d3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=4 m=8 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xm9 d2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=4 m=4 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xm10 d1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=4 m=2 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xm11 d0 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=4 m=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* STEERING SWITCHES
* A bit that is off is steered to VDD rather than cut. Cutting it would drop its drain into triode, and
* the channel charge of up to 32 units (0.1 pC) would kick the filtered nbias by about 10 mV.
* Every bit has the same pair, sized for bit 5 (180 uA, under 50 mV at iout = 0.6 V), so every driver
* sees the same load and moves its current at the same moment. The dump side is twice as long, because
* its drain sits at VDD and would otherwise take most of the current while both gates are high.
xm12 iout q5 d5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 VDD qb5 d5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14 iout q4 d4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm15 VDD qb4 d4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm16 iout q3 d3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 VDD qb3 d3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm18 iout q2 d2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm19 VDD qb2 d2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm20 iout q1 d1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm21 VDD qb1 d1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm22 iout q0 d0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm23 VDD qb0 d0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dco_band_dac

.subckt dco_band_latch VDD VSS ldt ldb d q qb

* INPUT
* d settles long before ld rises, so its complement is ready when both sides are written at once
xm1 dn d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 dn d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WRITE GATES
xm3 d ldt x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 d ldb x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 dn ldt xb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 dn ldb xb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STORAGE
* both keepers are clocked off while ld is high, so the write gates never fight them
xm7 fp1 xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 x ldt fp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 x ldb fn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 fn1 xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 fp2 x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 xb ldt fp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 xb ldb fn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 fn2 x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH DRIVERS
* The cross-coupled NAND pair raises the switch that turns on before it lowers the other, so the bit's
* drain is never left open. Each side starts from a falling write node, so bits that turn on and bits
* that turn off move their current at the same moment.
xm15 q xb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm16 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm17 q xb nq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 nq qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 qb x VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm20 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm21 qb x nqb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm22 nqb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dco_band_latch
