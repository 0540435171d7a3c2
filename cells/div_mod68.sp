* Counter flop, C2MOS, on the rising edge of cp with q = !d. A C2MOS pair does not race through while
* cp and cn overlap, so the clocks may be an inverter apart even though d changes soon after the edge.
.subckt div_mod68_dff d q cp cn VDD VSS wn=1 wp=3

* MASTER LATCH
* near minimum, with half a d2 cycle (625 ps at 1.6 GHz) to follow d
xm1 n1 d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 m cp n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 m cn n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 n2 d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper, on while cp is high; minimum, as it only holds m
xm5 mf m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 mf m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 n3 mf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 m cn n3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 m cp n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 n4 mf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE LATCH
* Stacks of 1.26 um switch the 4.3 um output inverter (8 fF with junctions) in about 40 ps at tt.
xm11 n5 m VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm12 sl cn n5 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm13 sl cp n6 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm14 n6 m VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* keeper, on while cp is low
xm15 n7 q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 sl cp n7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm17 sl cn n8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 n8 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output, PMOS 2.4 to 3 times the NMOS for equal edges
xm19 q sl VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xm20 q sl VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* WIRE ESTIMATES
cwm m VSS 1f
cwmf mf VSS 1f
cwsl sl VSS 1f
cwn1 n1 VSS 0.5f
cwn2 n2 VSS 0.5f
cwn3 n3 VSS 0.5f
cwn4 n4 VSS 0.5f
cwn5 n5 VSS 0.5f
cwn6 n6 VSS 0.5f
cwn7 n7 VSS 0.5f
cwn8 n8 VSS 0.5f

.ends div_mod68_dff

* Retiming flop from pass gates, non-inverting. It starts to switch on cp alone, an inverter ahead of
* cn. Pass-gate latches race through while the clocks overlap, which is safe here only because d holds
* still for at least 150 ps on both sides of every p4 edge.
.subckt div_mod68_rdff d q cp cn VDD VSS wn=1 wp=3

* MASTER LATCH
xm1 d cn m VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm2 d cp m VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* mb drives the slave pass gate into the output inverter (4 to 6 um of gate, up to 12 fF)
xm3 mb m VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper, on while cp is high
xm5 n1 mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 m cn n1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 m cp n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 n2 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE LATCH
* The NMOS pass device alone takes sl past the output's threshold before cn falls.
xm9 mb cp sl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 mb cn sl VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper, on while cp is low
xm11 n3 q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 sl cp n3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 sl cn n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 n4 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output
xm15 q sl VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xm16 q sl VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* WIRE ESTIMATES
cwm m VSS 1f
cwmb mb VSS 1f
cwsl sl VSS 1f
cwn1 n1 VSS 0.5f
cwn2 n2 VSS 0.5f
cwn3 n3 VSS 0.5f
cwn4 n4 VSS 0.5f

.ends div_mod68_rdff

.subckt div_mod68_inv a y VDD VSS wn=0.42 wp=0.84
xm1 y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xm2 y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends div_mod68_inv

* Near-minimum gates. The next-state logic has a whole d2 cycle (1.25 ns at 1.6 GHz) to settle.
.subckt div_mod68_nor2 a b y VDD VSS
xm1 n1 a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 y b n1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwn1 n1 VSS 0.5f

.ends div_mod68_nor2

.subckt div_mod68_nand2 a b y VDD VSS
xm1 y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 y a n1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm4 n1 b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* WIRE ESTIMATES
cwn1 n1 VSS 0.5f

.ends div_mod68_nand2

.subckt div_mod68_nand3 a b c y VDD VSS
xm1 y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 y a n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5 n1 b n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 n2 c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE ESTIMATES
cwn1 n1 VSS 0.5f
cwn2 n2 VSS 0.5f

.ends div_mod68_nand3

* Pass-gate multiplexer, y = sel ? a : b
.subckt div_mod68_mux a b sel selb y VDD VSS
xm1 a sel y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 a selb y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 b selb y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 b sel y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends div_mod68_mux

.subckt div_mod68 VDD VSS ck ck4 nsel1 nsel0 s3 s2 s1 s0 s43 s42 s41 s40 fb k4

* D2 DISTRIBUTION
* The counter advances on the falling edge of d2. Its flops take cp = d2n and cn = ck itself, which
* saves an inverter in the path to s3..s1. d2n carries 7.6 um of cp gates, the s0 driver and wire
* (25 fF), so FO4 from a 3.8 um input.
xckin ck d2n VDD VSS div_mod68_inv wn=1.26 wp=2.52
xs0 d2n s0 VDD VSS div_mod68_inv wn=1.0 wp=2.0

* wire estimates
cwck ck VSS 5f
cwd2n d2n VSS 5f

* P4 DISTRIBUTION
* The input inverter loads p4 with 3.3 fF, close to div_tspc2's 3.1 fF on p0, so one dummy suits both
* on the other phases. cp4 and cn4 each carry five flops (12.4 um of gate, 27 fF with wire), reached
* at a fanout near 3 a stage. cn4 has its own branch so that its driver does not load cp4.
xk4in ck4 k4n VDD VSS div_mod68_inv wn=0.84 wp=1.68
xk4cp k4n cp4 VDD VSS div_mod68_inv wn=2.0 wp=4.0
xk4x k4n k4p VDD VSS div_mod68_inv wn=0.84 wp=1.68
xk4cn k4p cn4 VDD VSS div_mod68_inv wn=2.0 wp=4.0
* k4 clocks the fine DAC's window flops. It leaves k4n beside cp4, so the window flops see their
* clock about when the s4 flops do and take the state before it changes.
xk4ck k4n k4 VDD VSS div_mod68_inv wn=1.26 wp=2.52

* wire estimates
cwcp4 cp4 VSS 5f
cwcn4 cn4 VSS 5f
cwk4 k4 VSS 5f

* MODULUS DECODE
* The last count L = N/2 - 1 is 5, 6 or 7, so L1 = nsel1 | nsel0 and L0 = nsel1 | !nsel0.
xns0b nsel0 nsel0b VDD VSS div_mod68_inv
xl1b nsel1 nsel0 l1b VDD VSS div_mod68_nor2
xl1 l1b l1 VDD VSS div_mod68_inv
xl0b nsel1 nsel0b l0b VDD VSS div_mod68_nor2
xl0 l0b l0 VDD VSS div_mod68_inv

* TERMINAL COUNT
xc0b s1 c0b VDD VSS div_mod68_inv
xc1b s2 c1b VDD VSS div_mod68_inv
xc2b s3 c2b VDD VSS div_mod68_inv
xeq1 s2 c1b l1 l1b eq1 VDD VSS div_mod68_mux
xeq0 s1 c0b l0 l0b eq0 VDD VSS div_mod68_mux
xtb s3 eq1 eq0 tb VDD VSS div_mod68_nand3
xt tb t VDD VSS div_mod68_inv

* NEXT STATE
* The flops invert, so they take the complement of the next count. Counts above L (6 and 7 at N = 12,
* 7 at N = 14) run on through the 3-bit overflow to 0, so there is no lock-up state.
xn0b c0b tb n0b VDD VSS div_mod68_nand2
xx10b c1b s2 s1 c0b x10b VDD VSS div_mod68_mux
xn1b x10b tb n1b VDD VSS div_mod68_nand2
xa10b s2 s1 a10b VDD VSS div_mod68_nand2
xa10 a10b a10 VDD VSS div_mod68_inv
xx2b c2b s3 a10 a10b x2b VDD VSS div_mod68_mux
xn2b x2b tb n2b VDD VSS div_mod68_nand2

* COUNTER
* s3..s1 carry 10 fF of TDC load and wire and about 8 fF of gates and pass-gate junctions here
xf0 n0b s1 d2n ck VDD VSS div_mod68_dff wn=1.26 wp=3.0
xf1 n1b s2 d2n ck VDD VSS div_mod68_dff wn=1.26 wp=3.0
xf2 n2b s3 d2n ck VDD VSS div_mod68_dff wn=1.26 wp=3.0

* RETIMING ON P4
* fbd is high in state N-1 only. The flops sample s directly, so their setup path holds no logic.
xfbd d2n tb fbd VDD VSS div_mod68_nor2
* s4 bits drive 15 fF each (TDC flops and the fine DAC's comparators)
xr3 s3 s43 cp4 cn4 VDD VSS div_mod68_rdff wn=1.0 wp=3.0
xr2 s2 s42 cp4 cn4 VDD VSS div_mod68_rdff wn=1.0 wp=3.0
xr1 s1 s41 cp4 cn4 VDD VSS div_mod68_rdff wn=1.0 wp=3.0
xr0 s0 s40 cp4 cn4 VDD VSS div_mod68_rdff wn=1.0 wp=3.0
* fb enables the DAC latches, 40 fF
xrf fbd fb cp4 cn4 VDD VSS div_mod68_rdff wn=1.5 wp=4.5

* WIRE ESTIMATES
cwk4n k4n VSS 2f
cwk4p k4p VSS 1f
cwnsel0b nsel0b VSS 1f
cwl1b l1b VSS 1f
cwl1 l1 VSS 1f
cwl0b l0b VSS 1f
cwl0 l0 VSS 1f
cwc0b c0b VSS 1f
cwc1b c1b VSS 1f
cwc2b c2b VSS 1f
cweq1 eq1 VSS 1f
cweq0 eq0 VSS 1f
cwtb tb VSS 1f
cwt t VSS 1f
cwn0b n0b VSS 1f
cwx10b x10b VSS 1f
cwn1b n1b VSS 1f
cwa10b a10b VSS 1f
cwa10 a10 VSS 1f
cwx2b x2b VSS 1f
cwn2b n2b VSS 1f
cwfbd fbd VSS 1f

.ends div_mod68
