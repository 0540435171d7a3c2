.subckt plevane_core VDD VSS refin ref ready q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ band6 band5 band4 band3 band2 band1 band0 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19
+ th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 m3 m2 m1 m0 j4 j3 j2 j1 j0
+ u4 u3 u2 u1 u0 nsel1 nsel0 dco_en bias_en pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7

* REFERENCE INPUT
xrefbuf refin VSS VSS VDD VDD ref sky130_fd_sc_hd__clkbuf_4

* LOGIC TO BLOCKS
* Each output of the logic reaches its block through a kit buffer, as the synthesised logic's own
* output cells would.
xdrv_band6 band6 VSS VSS VDD VDD b_i6 sky130_fd_sc_hd__buf_1
xdrv_band5 band5 VSS VSS VDD VDD b_i5 sky130_fd_sc_hd__buf_1
xdrv_band4 band4 VSS VSS VDD VDD b_i4 sky130_fd_sc_hd__buf_1
xdrv_band3 band3 VSS VSS VDD VDD b_i3 sky130_fd_sc_hd__buf_1
xdrv_band2 band2 VSS VSS VDD VDD b_i2 sky130_fd_sc_hd__buf_1
xdrv_band1 band1 VSS VSS VDD VDD b_i1 sky130_fd_sc_hd__buf_1
xdrv_band0 band0 VSS VSS VDD VDD b_i0 sky130_fd_sc_hd__buf_1
xdrv_th30 th30 VSS VSS VDD VDD th_i30 sky130_fd_sc_hd__buf_1
xdrv_th29 th29 VSS VSS VDD VDD th_i29 sky130_fd_sc_hd__buf_1
xdrv_th28 th28 VSS VSS VDD VDD th_i28 sky130_fd_sc_hd__buf_1
xdrv_th27 th27 VSS VSS VDD VDD th_i27 sky130_fd_sc_hd__buf_1
xdrv_th26 th26 VSS VSS VDD VDD th_i26 sky130_fd_sc_hd__buf_1
xdrv_th25 th25 VSS VSS VDD VDD th_i25 sky130_fd_sc_hd__buf_1
xdrv_th24 th24 VSS VSS VDD VDD th_i24 sky130_fd_sc_hd__buf_1
xdrv_th23 th23 VSS VSS VDD VDD th_i23 sky130_fd_sc_hd__buf_1
xdrv_th22 th22 VSS VSS VDD VDD th_i22 sky130_fd_sc_hd__buf_1
xdrv_th21 th21 VSS VSS VDD VDD th_i21 sky130_fd_sc_hd__buf_1
xdrv_th20 th20 VSS VSS VDD VDD th_i20 sky130_fd_sc_hd__buf_1
xdrv_th19 th19 VSS VSS VDD VDD th_i19 sky130_fd_sc_hd__buf_1
xdrv_th18 th18 VSS VSS VDD VDD th_i18 sky130_fd_sc_hd__buf_1
xdrv_th17 th17 VSS VSS VDD VDD th_i17 sky130_fd_sc_hd__buf_1
xdrv_th16 th16 VSS VSS VDD VDD th_i16 sky130_fd_sc_hd__buf_1
xdrv_th15 th15 VSS VSS VDD VDD th_i15 sky130_fd_sc_hd__buf_1
xdrv_th14 th14 VSS VSS VDD VDD th_i14 sky130_fd_sc_hd__buf_1
xdrv_th13 th13 VSS VSS VDD VDD th_i13 sky130_fd_sc_hd__buf_1
xdrv_th12 th12 VSS VSS VDD VDD th_i12 sky130_fd_sc_hd__buf_1
xdrv_th11 th11 VSS VSS VDD VDD th_i11 sky130_fd_sc_hd__buf_1
xdrv_th10 th10 VSS VSS VDD VDD th_i10 sky130_fd_sc_hd__buf_1
xdrv_th9 th9 VSS VSS VDD VDD th_i9 sky130_fd_sc_hd__buf_1
xdrv_th8 th8 VSS VSS VDD VDD th_i8 sky130_fd_sc_hd__buf_1
xdrv_th7 th7 VSS VSS VDD VDD th_i7 sky130_fd_sc_hd__buf_1
xdrv_th6 th6 VSS VSS VDD VDD th_i6 sky130_fd_sc_hd__buf_1
xdrv_th5 th5 VSS VSS VDD VDD th_i5 sky130_fd_sc_hd__buf_1
xdrv_th4 th4 VSS VSS VDD VDD th_i4 sky130_fd_sc_hd__buf_1
xdrv_th3 th3 VSS VSS VDD VDD th_i3 sky130_fd_sc_hd__buf_1
xdrv_th2 th2 VSS VSS VDD VDD th_i2 sky130_fd_sc_hd__buf_1
xdrv_th1 th1 VSS VSS VDD VDD th_i1 sky130_fd_sc_hd__buf_1
xdrv_th0 th0 VSS VSS VDD VDD th_i0 sky130_fd_sc_hd__buf_1
xdrv_m3 m3 VSS VSS VDD VDD m_i3 sky130_fd_sc_hd__buf_1
xdrv_m2 m2 VSS VSS VDD VDD m_i2 sky130_fd_sc_hd__buf_1
xdrv_m1 m1 VSS VSS VDD VDD m_i1 sky130_fd_sc_hd__buf_1
xdrv_m0 m0 VSS VSS VDD VDD m_i0 sky130_fd_sc_hd__buf_1
xdrv_j4 j4 VSS VSS VDD VDD j_i4 sky130_fd_sc_hd__buf_1
xdrv_j3 j3 VSS VSS VDD VDD j_i3 sky130_fd_sc_hd__buf_1
xdrv_j2 j2 VSS VSS VDD VDD j_i2 sky130_fd_sc_hd__buf_1
xdrv_j1 j1 VSS VSS VDD VDD j_i1 sky130_fd_sc_hd__buf_1
xdrv_j0 j0 VSS VSS VDD VDD j_i0 sky130_fd_sc_hd__buf_1
xdrv_u4 u4 VSS VSS VDD VDD u_i4 sky130_fd_sc_hd__buf_1
xdrv_u3 u3 VSS VSS VDD VDD u_i3 sky130_fd_sc_hd__buf_1
xdrv_u2 u2 VSS VSS VDD VDD u_i2 sky130_fd_sc_hd__buf_1
xdrv_u1 u1 VSS VSS VDD VDD u_i1 sky130_fd_sc_hd__buf_1
xdrv_u0 u0 VSS VSS VDD VDD u_i0 sky130_fd_sc_hd__buf_1
xdrv_nsel1 nsel1 VSS VSS VDD VDD nsel1_i sky130_fd_sc_hd__buf_1
xdrv_nsel0 nsel0 VSS VSS VDD VDD nsel0_i sky130_fd_sc_hd__buf_1
xdrv_dco_en dco_en VSS VSS VDD VDD dco_en_i sky130_fd_sc_hd__buf_1
xdrv_bias_en bias_en VSS VSS VDD VDD bias_en_i sky130_fd_sc_hd__buf_1

* BIAS AND DCO
xbias VDD VSS bias_en_i nbias ready bias_bmult
xdco VDD VSS dco_en_i nbias fb k4 b_i6 b_i5 b_i4 b_i3 b_i2 b_i1 b_i0 th_i30 th_i29 th_i28 th_i27 th_i26 th_i25 th_i24 th_i23 th_i22 th_i21 th_i20 th_i19 th_i18 th_i17 th_i16 th_i15 th_i14 th_i13 th_i12 th_i11 th_i10 th_i9 th_i8 th_i7 th_i6 th_i5 th_i4 th_i3 th_i2 th_i1 th_i0
+ m_i3 m_i2 m_i1 m_i0 j_i4 j_i3 j_i2 j_i1 j_i0 u_i4 u_i3 u_i2 u_i1 u_i0 s43 s42 s41 s40 istarve vbn
+ r0 r1 r2 r3 r4 r5 r6 r7 dco_core

* PHASES
* Every phase carries the same load: the PHY's strobe driver behind 50 fF, and the TDC's two flop
* inputs and one divider input (real or dummy) behind 15 fF of estimated wire.
xbuf0 VDD VSS r0 p0 phase_buf
xbuf1 VDD VSS r1 p1 phase_buf
xbuf2 VDD VSS r2 p2 phase_buf
xbuf3 VDD VSS r3 p3 phase_buf
xbuf4 VDD VSS r4 p4 phase_buf
xbuf5 VDD VSS r5 p5 phase_buf
xbuf6 VDD VSS r6 p6 phase_buf
xbuf7 VDD VSS r7 p7 phase_buf
cwire_p0 p0 VSS 15f
cwire_p1 p1 VSS 15f
cwire_p2 p2 VSS 15f
cwire_p3 p3 VSS 15f
cwire_p4 p4 VSS 15f
cwire_p5 p5 VSS 15f
cwire_p6 p6 VSS 15f
cwire_p7 p7 VSS 15f
cwire_phy0 p0 VSS 50f
xphy0 p0 VSS VSS VDD VDD pad0 sky130_fd_sc_hd__clkbuf_16
cwire_phy1 p1 VSS 50f
xphy1 p1 VSS VSS VDD VDD pad1 sky130_fd_sc_hd__clkbuf_16
cwire_phy2 p2 VSS 50f
xphy2 p2 VSS VSS VDD VDD pad2 sky130_fd_sc_hd__clkbuf_16
cwire_phy3 p3 VSS 50f
xphy3 p3 VSS VSS VDD VDD pad3 sky130_fd_sc_hd__clkbuf_16
cwire_phy4 p4 VSS 50f
xphy4 p4 VSS VSS VDD VDD pad4 sky130_fd_sc_hd__clkbuf_16
cwire_phy5 p5 VSS 50f
xphy5 p5 VSS VSS VDD VDD pad5 sky130_fd_sc_hd__clkbuf_16
cwire_phy6 p6 VSS 50f
xphy6 p6 VSS VSS VDD VDD pad6 sky130_fd_sc_hd__clkbuf_16
cwire_phy7 p7 VSS 50f
xphy7 p7 VSS VSS VDD VDD pad7 sky130_fd_sc_hd__clkbuf_16

* DIVIDER
xdiv2 VDD VSS p0 d2 d2b div_tspc2
xdiv VDD VSS d2 p4 nsel1_i nsel0_i s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68

* TDC
xtdc VDD VSS ref istarve vbn p0 p1 p2 p3 p4 p5 p6 p7 s3 s2 s1 s0 s43 s42 s41 s40
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* TDC TO LOGIC
* The logic's input flops and their wire, about 5 fF a bit, load the TDC's outputs.
cin_q16 q16 VSS 5f
cin_q15 q15 VSS 5f
cin_q14 q14 VSS 5f
cin_q13 q13 VSS 5f
cin_q12 q12 VSS 5f
cin_q11 q11 VSS 5f
cin_q10 q10 VSS 5f
cin_q9 q9 VSS 5f
cin_q8 q8 VSS 5f
cin_q7 q7 VSS 5f
cin_q6 q6 VSS 5f
cin_q5 q5 VSS 5f
cin_q4 q4 VSS 5f
cin_q3 q3 VSS 5f
cin_q2 q2 VSS 5f
cin_q1 q1 VSS 5f
cin_q0 q0 VSS 5f

* WIRE ESTIMATES
* The logic's buffers reach the DCO's code latches and the bias across the block.
cwire_b_i6 b_i6 VSS 10f
cwire_b_i5 b_i5 VSS 10f
cwire_b_i4 b_i4 VSS 10f
cwire_b_i3 b_i3 VSS 10f
cwire_b_i2 b_i2 VSS 10f
cwire_b_i1 b_i1 VSS 10f
cwire_b_i0 b_i0 VSS 10f
cwire_th_i30 th_i30 VSS 10f
cwire_th_i29 th_i29 VSS 10f
cwire_th_i28 th_i28 VSS 10f
cwire_th_i27 th_i27 VSS 10f
cwire_th_i26 th_i26 VSS 10f
cwire_th_i25 th_i25 VSS 10f
cwire_th_i24 th_i24 VSS 10f
cwire_th_i23 th_i23 VSS 10f
cwire_th_i22 th_i22 VSS 10f
cwire_th_i21 th_i21 VSS 10f
cwire_th_i20 th_i20 VSS 10f
cwire_th_i19 th_i19 VSS 10f
cwire_th_i18 th_i18 VSS 10f
cwire_th_i17 th_i17 VSS 10f
cwire_th_i16 th_i16 VSS 10f
cwire_th_i15 th_i15 VSS 10f
cwire_th_i14 th_i14 VSS 10f
cwire_th_i13 th_i13 VSS 10f
cwire_th_i12 th_i12 VSS 10f
cwire_th_i11 th_i11 VSS 10f
cwire_th_i10 th_i10 VSS 10f
cwire_th_i9 th_i9 VSS 10f
cwire_th_i8 th_i8 VSS 10f
cwire_th_i7 th_i7 VSS 10f
cwire_th_i6 th_i6 VSS 10f
cwire_th_i5 th_i5 VSS 10f
cwire_th_i4 th_i4 VSS 10f
cwire_th_i3 th_i3 VSS 10f
cwire_th_i2 th_i2 VSS 10f
cwire_th_i1 th_i1 VSS 10f
cwire_th_i0 th_i0 VSS 10f
cwire_m_i3 m_i3 VSS 10f
cwire_m_i2 m_i2 VSS 10f
cwire_m_i1 m_i1 VSS 10f
cwire_m_i0 m_i0 VSS 10f
cwire_j_i4 j_i4 VSS 10f
cwire_j_i3 j_i3 VSS 10f
cwire_j_i2 j_i2 VSS 10f
cwire_j_i1 j_i1 VSS 10f
cwire_j_i0 j_i0 VSS 10f
cwire_u_i4 u_i4 VSS 10f
cwire_u_i3 u_i3 VSS 10f
cwire_u_i2 u_i2 VSS 10f
cwire_u_i1 u_i1 VSS 10f
cwire_u_i0 u_i0 VSS 10f
cwire_nsel1_i nsel1_i VSS 10f
cwire_nsel0_i nsel0_i VSS 10f
cwire_dco_en_i dco_en_i VSS 10f
cwire_bias_en_i bias_en_i VSS 10f
* The reference reaches the TDC and the logic, ready the logic.
cwire_ref ref VSS 10f
cwire_ready ready VSS 5f
* d2 carries 10 fF of wire with div_mod68's own 5 fF, and the spare d2b a stub.
cwire_d2 d2 VSS 5f
cwire_d2b d2b VSS 1f
* The state runs from the divider to the TDC's state flops, and s4 on to the fine DAC in dco_core.
cwire_s3 s3 VSS 10f
cwire_s2 s2 VSS 10f
cwire_s1 s1 VSS 10f
cwire_s0 s0 VSS 10f
cwire_s43 s43 VSS 5f
cwire_s42 s42 VSS 5f
cwire_s41 s41 VSS 5f
cwire_s40 s40 VSS 5f
.ends plevane_core
