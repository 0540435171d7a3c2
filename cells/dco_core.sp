.subckt dco_core VDD VSS en nbias ld ck b6 b5 b4 b3 b2 b1 b0 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ m3 m2 m1 m0 j4 j3 j2 j1 j0 u4 u3 u2 u1 u0 s3 s2 s1 s0 istarve vbn r0 r1 r2 r3 r4 r5 r6 r7
xring VDD VSS en istarve vbn r0 r1 r2 r3 r4 r5 r6 r7 dco_ring
xband VDD VSS nbias ld b6 b5 b4 b3 b2 b1 b0 istarve icopy dco_band_dac
xfine VDD VSS icopy ld ck th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ m3 m2 m1 m0 j4 j3 j2 j1 j0 u4 u3 u2 u1 u0 s3 s2 s1 s0 istarve dco_fine_dac

* WIRE ESTIMATES
* The starve node runs between the DACs and the ring, icopy from the band DAC to the fine DAC, and ld, ck
* and the window state span the fine DAC. vbn runs along the ring's four stages and out to the TDC.
cwire_istarve istarve VSS 20f
cwire_icopy icopy VSS 10f
cwire_ld ld VSS 30f
cwire_ck ck VSS 20f
cwire_s3 s3 VSS 10f
cwire_s2 s2 VSS 10f
cwire_s1 s1 VSS 10f
cwire_s0 s0 VSS 10f
cwire_vbn vbn VSS 20f
.ends dco_core
