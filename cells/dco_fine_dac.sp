* UNIT CELL
* The source always conducts, and the switch pair steers its current to iout or to VDD, so nbias and the
* source's drain see almost no step when the cell toggles. The unit current scales with the source's W/L
* against the reference device (1/4 at 5 uA). Its 8.2 um2 give sigma(Vt) = 1.6 mV from the kit's 3.36 mV um
* and its narrow-width factor of 1.37, so sigma(I)/I = 0.7 % at gm/I = 4.2 /V.
.subckt dco_fine_dac_unit nbias on off iout VDD VSS
xsrc tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78      ; 0.175 of the reference's W/L, 0.86 uA
xout iout on tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; minimum, tail near 1 fF
xdump VDD off tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dco_fine_dac_unit

* TRIM CELL
* Eight unit sources in series give an eighth of a unit with the unit's own geometry. Eight parallel devices
* of an eighth each would need L = 77 um at W = 0.42 um, beyond the kit's longest bin (20 um).
.subckt dco_fine_dac_trim nbias on off iout VDD VSS
xsrc1 tail nbias stack1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsrc2 stack1 nbias stack2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsrc3 stack2 nbias stack3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsrc4 stack3 nbias stack4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsrc5 stack4 nbias stack5 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsrc6 stack5 nbias stack6 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsrc7 stack6 nbias stack7 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xsrc8 stack7 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=13.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xout iout on tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump VDD off tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dco_fine_dac_trim

* CODE LATCH
* d reaches q through the pass gate while ck is high. The feedback inverter is clocked off while the gate is
* open, so the driver never fights it, and holds q while ck is low.
.subckt dco_fine_dac_latch d q qb ck ckb VDD VSS
xpassn d ck q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp d ckb q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdpa hp qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdpb q ck hp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdnb q ckb hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdna hn qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dco_fine_dac_latch

* WINDOW COMPARATOR
* y is high while s < k. The pull-down is the carry of s + kb + 1 through generate and propagate pairs, and
* the pull-up the same network on the complements, so every edge passes one gate. The pull-up is four
* devices deep, which the 1 um PMOS widths offset.
.subckt dco_fine_dac_less s3 s2 s1 s0 kb3 kb2 kb1 kb0 y VDD VSS
* PULL-DOWN
xg3an y s3 g3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3bn g3 kb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3an y s3 n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3bn y kb3 n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2an n3 s2 g2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2bn g2 kb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2an n3 s2 n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2bn n3 kb2 n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1an n2 s1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1bn g1 kb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1an n2 s1 n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1bn n2 kb1 n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0an n1 s0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0bn n1 kb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-UP
xg3ap y s3 h3 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3bp h3 kb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3ap y s3 m3 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3bp y kb3 m3 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2ap m3 s2 h2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2bp h2 kb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2ap m3 s2 m2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2bp m3 kb2 m2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1ap m2 s1 h1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1bp h1 kb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1ap m2 s1 m1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1bp m2 kb1 m1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0ap m1 s0 h0 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0bp h0 kb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dco_fine_dac_less

* y is high while s < k + c, the same gate with a carry-in.
.subckt dco_fine_dac_less_carry s3 s2 s1 s0 kb3 kb2 kb1 kb0 cb y VDD VSS
* PULL-DOWN
xg3an y s3 g3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3bn g3 kb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3an y s3 n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3bn y kb3 n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2an n3 s2 g2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2bn g2 kb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2an n3 s2 n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2bn n3 kb2 n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1an n2 s1 g1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1bn g1 kb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1an n2 s1 n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1bn n2 kb1 n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0an n1 s0 g0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0bn g0 kb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0an n1 s0 n0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0bn n1 kb0 n0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn n0 cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-UP
xg3ap y s3 h3 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3bp h3 kb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3ap y s3 m3 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3bp y kb3 m3 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2ap m3 s2 h2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2bp h2 kb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2ap m3 s2 m2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2bp m3 kb2 m2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1ap m2 s1 h1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1bp h1 kb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1ap m2 s1 m1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1bp m2 kb1 m1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0ap m1 s0 h0 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0bp h0 kb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0ap m1 s0 m0 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0bp m1 kb0 m0 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp m0 cb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dco_fine_dac_less_carry

.subckt dco_fine_dac VDD VSS nbias ld th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 m3 m2 m1 m0 j4 j3 j2 j1 j0 s3 s2 s1 s0 iout

* LATCH CLOCKS
xckbn ckb ld VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; 3 fF on ld
xckbp ckb ld VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckn ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; 40 pass gates and wire, about 70 fF in 120 ps
xckp ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cckb ckb VSS 30f      ; wire along 40 latches
cck ck VSS 30f

* CODE LATCHES
xlth30 th30 ton30 toff30 ck ckb VDD VSS dco_fine_dac_latch
xlth29 th29 ton29 toff29 ck ckb VDD VSS dco_fine_dac_latch
xlth28 th28 ton28 toff28 ck ckb VDD VSS dco_fine_dac_latch
xlth27 th27 ton27 toff27 ck ckb VDD VSS dco_fine_dac_latch
xlth26 th26 ton26 toff26 ck ckb VDD VSS dco_fine_dac_latch
xlth25 th25 ton25 toff25 ck ckb VDD VSS dco_fine_dac_latch
xlth24 th24 ton24 toff24 ck ckb VDD VSS dco_fine_dac_latch
xlth23 th23 ton23 toff23 ck ckb VDD VSS dco_fine_dac_latch
xlth22 th22 ton22 toff22 ck ckb VDD VSS dco_fine_dac_latch
xlth21 th21 ton21 toff21 ck ckb VDD VSS dco_fine_dac_latch
xlth20 th20 ton20 toff20 ck ckb VDD VSS dco_fine_dac_latch
xlth19 th19 ton19 toff19 ck ckb VDD VSS dco_fine_dac_latch
xlth18 th18 ton18 toff18 ck ckb VDD VSS dco_fine_dac_latch
xlth17 th17 ton17 toff17 ck ckb VDD VSS dco_fine_dac_latch
xlth16 th16 ton16 toff16 ck ckb VDD VSS dco_fine_dac_latch
xlth15 th15 ton15 toff15 ck ckb VDD VSS dco_fine_dac_latch
xlth14 th14 ton14 toff14 ck ckb VDD VSS dco_fine_dac_latch
xlth13 th13 ton13 toff13 ck ckb VDD VSS dco_fine_dac_latch
xlth12 th12 ton12 toff12 ck ckb VDD VSS dco_fine_dac_latch
xlth11 th11 ton11 toff11 ck ckb VDD VSS dco_fine_dac_latch
xlth10 th10 ton10 toff10 ck ckb VDD VSS dco_fine_dac_latch
xlth9 th9 ton9 toff9 ck ckb VDD VSS dco_fine_dac_latch
xlth8 th8 ton8 toff8 ck ckb VDD VSS dco_fine_dac_latch
xlth7 th7 ton7 toff7 ck ckb VDD VSS dco_fine_dac_latch
xlth6 th6 ton6 toff6 ck ckb VDD VSS dco_fine_dac_latch
xlth5 th5 ton5 toff5 ck ckb VDD VSS dco_fine_dac_latch
xlth4 th4 ton4 toff4 ck ckb VDD VSS dco_fine_dac_latch
xlth3 th3 ton3 toff3 ck ckb VDD VSS dco_fine_dac_latch
xlth2 th2 ton2 toff2 ck ckb VDD VSS dco_fine_dac_latch
xlth1 th1 ton1 toff1 ck ckb VDD VSS dco_fine_dac_latch
xlth0 th0 ton0 toff0 ck ckb VDD VSS dco_fine_dac_latch
xlm3 m3 mq3 mqb3 ck ckb VDD VSS dco_fine_dac_latch
xlm2 m2 mq2 mqb2 ck ckb VDD VSS dco_fine_dac_latch
xlm1 m1 mq1 mqb1 ck ckb VDD VSS dco_fine_dac_latch
xlm0 m0 mq0 mqb0 ck ckb VDD VSS dco_fine_dac_latch
xlj4 j4 jq4 jqb4 ck ckb VDD VSS dco_fine_dac_latch
xlj3 j3 jq3 jqb3 ck ckb VDD VSS dco_fine_dac_latch
xlj2 j2 jq2 jqb2 ck ckb VDD VSS dco_fine_dac_latch
xlj1 j1 jq1 jqb1 ck ckb VDD VSS dco_fine_dac_latch
xlj0 j0 jq0 jqb0 ck ckb VDD VSS dco_fine_dac_latch

* WINDOWS
* Trim A is on while s < j/2 + j0 and trim B while s < j/2.
xcmpp s3 s2 s1 s0 mqb3 mqb2 mqb1 mqb0 pwin VDD VSS dco_fine_dac_less
xcmpa s3 s2 s1 s0 jqb4 jqb3 jqb2 jqb1 jqb0 awin VDD VSS dco_fine_dac_less_carry
xcmpb s3 s2 s1 s0 jqb4 jqb3 jqb2 jqb1 bwin VDD VSS dco_fine_dac_less
xoffpn poff pwin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffpp poff pwin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonpn pon poff VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonpp pon poff VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffan aoff awin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffap aoff awin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonan aon aoff VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonap aon aoff VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffbn boff bwin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffbp boff bwin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonbn bon boff VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonbp bon boff VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CURRENT CELLS
xth30 nbias ton30 toff30 iout VDD VSS dco_fine_dac_unit
xth29 nbias ton29 toff29 iout VDD VSS dco_fine_dac_unit
xth28 nbias ton28 toff28 iout VDD VSS dco_fine_dac_unit
xth27 nbias ton27 toff27 iout VDD VSS dco_fine_dac_unit
xth26 nbias ton26 toff26 iout VDD VSS dco_fine_dac_unit
xth25 nbias ton25 toff25 iout VDD VSS dco_fine_dac_unit
xth24 nbias ton24 toff24 iout VDD VSS dco_fine_dac_unit
xth23 nbias ton23 toff23 iout VDD VSS dco_fine_dac_unit
xth22 nbias ton22 toff22 iout VDD VSS dco_fine_dac_unit
xth21 nbias ton21 toff21 iout VDD VSS dco_fine_dac_unit
xth20 nbias ton20 toff20 iout VDD VSS dco_fine_dac_unit
xth19 nbias ton19 toff19 iout VDD VSS dco_fine_dac_unit
xth18 nbias ton18 toff18 iout VDD VSS dco_fine_dac_unit
xth17 nbias ton17 toff17 iout VDD VSS dco_fine_dac_unit
xth16 nbias ton16 toff16 iout VDD VSS dco_fine_dac_unit
xth15 nbias ton15 toff15 iout VDD VSS dco_fine_dac_unit
xth14 nbias ton14 toff14 iout VDD VSS dco_fine_dac_unit
xth13 nbias ton13 toff13 iout VDD VSS dco_fine_dac_unit
xth12 nbias ton12 toff12 iout VDD VSS dco_fine_dac_unit
xth11 nbias ton11 toff11 iout VDD VSS dco_fine_dac_unit
xth10 nbias ton10 toff10 iout VDD VSS dco_fine_dac_unit
xth9 nbias ton9 toff9 iout VDD VSS dco_fine_dac_unit
xth8 nbias ton8 toff8 iout VDD VSS dco_fine_dac_unit
xth7 nbias ton7 toff7 iout VDD VSS dco_fine_dac_unit
xth6 nbias ton6 toff6 iout VDD VSS dco_fine_dac_unit
xth5 nbias ton5 toff5 iout VDD VSS dco_fine_dac_unit
xth4 nbias ton4 toff4 iout VDD VSS dco_fine_dac_unit
xth3 nbias ton3 toff3 iout VDD VSS dco_fine_dac_unit
xth2 nbias ton2 toff2 iout VDD VSS dco_fine_dac_unit
xth1 nbias ton1 toff1 iout VDD VSS dco_fine_dac_unit
xth0 nbias ton0 toff0 iout VDD VSS dco_fine_dac_unit
xpwm nbias pon poff iout VDD VSS dco_fine_dac_unit
xtrima nbias aon aoff iout VDD VSS dco_fine_dac_trim
xtrimb nbias bon boff iout VDD VSS dco_fine_dac_trim
ciout iout VSS 30f      ; wire along 34 cells

.ends dco_fine_dac
