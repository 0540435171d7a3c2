.subckt dco_band_dac VDD VSS nbias ld b6 b5 b4 b3 b2 b1 b0 iout icopy

* LOAD ENABLE
* ld is buffered once so the divider sees a single inverter (6 fF). ldb and ldt each carry the write gates
* and keepers of 13 latch widths, about 35 fF.
xm1 ldb ld VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xm2 ldb ld VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm3 ldt ldb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xm4 ldt ldb VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* LATCHES
xl6 VDD VSS ldt ldb b6 q6 qb6 dco_band_latch s=5.3
xl5 VDD VSS ldt ldb b5 q5 qb5 dco_band_latch s=2.7
xl4 VDD VSS ldt ldb b4 q4 qb4 dco_band_latch s=1.4
xl3 VDD VSS ldt ldb b3 q3 qb3 dco_band_latch
xl2 VDD VSS ldt ldb b2 q2 qb2 dco_band_latch
xl1 VDD VSS ldt ldb b1 q1 qb1 dco_band_latch
xl0 VDD VSS ldt ldb b0 q0 qb0 dco_band_latch

* CURRENT SOURCES
* The unit is w=1.28 l=4, 1.28 reference devices or 6.5 uA at nbias, with the reference's overdrive.
* Code 0 holds 35 units (231 uA at tt) and full scale 162 (1.06 mA).
xm5 iout nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=35 mult=35 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm6 d6 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=64 mult=64 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm7 d5 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=32 mult=32 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm8 d4 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=16 mult=16 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm9 d3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=8 mult=8 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm10 d2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=4 mult=4 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm11 d1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=2 mult=2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm12 d0 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* COPY SOURCES
* Each carries a sixteenth of its main source. Below a whole unit the width and length are scaled at the
* same overdrive, which keeps every copy source in saturation wherever its main source is.
xm13 icopy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=2 mult=2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm14 icopy nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.48 l=8 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xm15 c6 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=4 mult=4 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm16 c5 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 m=2 mult=2 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm17 c4 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=4 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm18 c3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=8 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xm19 c2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=8 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm20 c1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=16 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* the kit's models end at L = 20 um, so bit 0's copy is two devices in series
xm21 c0 nbias c0s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm60 c0s nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STEERING SWITCHES
* A bit that is off is steered to VDD rather than cut. Cutting it would drop its drain into triode, and
* the channel charge of up to 64 units would kick the filtered nbias.
* Each switch's width follows its bit's current, 0.5 um a unit, so every bit's source sits the same 60 mV
* or less below iout. A common width left bit 6's source 0.3 V lower than bit 0's at ss and 125 C, and
* the major carry 0.6 step short. The latch drivers are scaled with their loads, so the bits still move
* their currents together. The dump side is twice as long, because its drain sits at VDD and would
* otherwise take most of the current while both gates are high.
xm22 iout q6 d6 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm23 VDD qb6 d6 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm24 iout q5 d5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm25 VDD qb5 d5 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm26 iout q4 d4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm27 VDD qb4 d4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm28 iout q3 d3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm29 VDD qb3 d3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm30 iout q2 d2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm31 VDD qb2 d2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm32 iout q1 d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm33 VDD qb1 d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm34 iout q0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm35 VDD qb0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* copy pairs, 0.5 um for 16 copy units
xm36 icopy q6 c6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm37 VDD qb6 c6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm38 icopy q5 c5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm39 VDD qb5 c5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm40 icopy q4 c4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm41 VDD qb4 c4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm42 icopy q3 c3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm43 VDD qb3 c3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm44 icopy q2 c2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm45 VDD qb2 c2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm46 icopy q1 c1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm47 VDD qb1 c1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm48 icopy q0 c0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm49 VDD qb0 c0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
* ldb and ldt run along the seven latches. The main sources' drains span their part of the unit array.
cwldb ldb VSS 10f
cwldt ldt VSS 10f
cwd6 d6 VSS 5f
cwd5 d5 VSS 3f
cwd4 d4 VSS 2f
cwd3 d3 VSS 1f
cwd2 d2 VSS 1f
cwd1 d1 VSS 1f
cwd0 d0 VSS 1f
cwc6 c6 VSS 1f
cwc5 c5 VSS 1f
cwc4 c4 VSS 1f
cwc3 c3 VSS 1f
cwc2 c2 VSS 1f
cwc1 c1 VSS 1f
cwc0 c0 VSS 1f
cwc0s c0s VSS 0.5f
cwq6 q6 VSS 2f
cwq5 q5 VSS 2f
cwq4 q4 VSS 2f
cwq3 q3 VSS 2f
cwq2 q2 VSS 2f
cwq1 q1 VSS 2f
cwq0 q0 VSS 2f
cwqb6 qb6 VSS 2f
cwqb5 qb5 VSS 2f
cwqb4 qb4 VSS 2f
cwqb3 qb3 VSS 2f
cwqb2 qb2 VSS 2f
cwqb1 qb1 VSS 2f
cwqb0 qb0 VSS 2f

.ends dco_band_dac

.subckt dco_band_latch VDD VSS ldt ldb d q qb s=1
* s scales every device with the bit's switches, so every bit keeps the same timing

* INPUT
* d settles long before ld rises, so its complement is ready when both sides are written at once
xm1 dn d VDD VDD sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.2436*s} as={0.2436*s} pd={2*(0.84*s+0.29)} ps={2*(0.84*s+0.29)}
xm2 dn d VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}

* WRITE GATES
xm3 d ldt x VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm4 d ldb x VDD sky130_fd_pr__pfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm5 dn ldt xb VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm6 dn ldb xb VDD sky130_fd_pr__pfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}

* STORAGE
* both keepers are clocked off while ld is high, so the write gates never fight them
xm7 fp1 xb VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm8 x ldt fp1 VDD sky130_fd_pr__pfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm9 x ldb fn1 VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm10 fn1 xb VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm11 fp2 x VDD VDD sky130_fd_pr__pfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm12 xb ldt fp2 VDD sky130_fd_pr__pfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm13 xb ldb fn2 VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm14 fn2 x VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}

* SWITCH DRIVERS
* The cross-coupled NAND pair raises the switch that turns on before it lowers the other, so the bit's
* drain is never left open. Each side starts from a falling write node, so bits that turn on and bits
* that turn off move their current at the same moment.
xm15 q xb VDD VDD sky130_fd_pr__pfet_01v8 w={1.26*s} l=0.15 ad={0.3654*s} as={0.3654*s} pd={2*(1.26*s+0.29)} ps={2*(1.26*s+0.29)}
xm16 q qb VDD VDD sky130_fd_pr__pfet_01v8 w={1.26*s} l=0.15 ad={0.3654*s} as={0.3654*s} pd={2*(1.26*s+0.29)} ps={2*(1.26*s+0.29)}
xm17 q xb nq VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.3 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm18 nq qb VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.3 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm19 qb x VDD VDD sky130_fd_pr__pfet_01v8 w={1.26*s} l=0.15 ad={0.3654*s} as={0.3654*s} pd={2*(1.26*s+0.29)} ps={2*(1.26*s+0.29)}
xm20 qb q VDD VDD sky130_fd_pr__pfet_01v8 w={1.26*s} l=0.15 ad={0.3654*s} as={0.3654*s} pd={2*(1.26*s+0.29)} ps={2*(1.26*s+0.29)}
xm21 qb x nqb VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.3 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}
xm22 nqb q VSS VSS sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.3 ad={0.1218*s} as={0.1218*s} pd={2*(0.42*s+0.29)} ps={2*(0.42*s+0.29)}

* WIRE ESTIMATES
cwdn dn VSS 1f
cwx x VSS 1f
cwxb xb VSS 1f
cwfp1 fp1 VSS 0.5f
cwfn1 fn1 VSS 0.5f
cwfp2 fp2 VSS 0.5f
cwfn2 fn2 VSS 0.5f
cwnq nq VSS 0.5f
cwnqb nqb VSS 0.5f

.ends dco_band_latch
