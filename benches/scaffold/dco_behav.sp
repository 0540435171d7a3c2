* Behavioural DCO for loop bring-up: 16-bit frequency word in 25 kHz steps above 400 MHz,
* the starve node's pole, and eight phases.
.subckt dco_behav VDD VSS w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 p0 p1 p2 p3 p4 p5 p6 p7
+ tau=10n f0=800e6

* WORD TO MHZ FROM F0
bword fraw VSS v = 400 - f0/1e6 + 0.025*( (v(w15)>0.9)*32768 + (v(w14)>0.9)*16384 + (v(w13)>0.9)*8192
+ + (v(w12)>0.9)*4096 + (v(w11)>0.9)*2048 + (v(w10)>0.9)*1024 + (v(w9)>0.9)*512 + (v(w8)>0.9)*256
+ + (v(w7)>0.9)*128 + (v(w6)>0.9)*64 + (v(w5)>0.9)*32 + (v(w4)>0.9)*16 + (v(w3)>0.9)*8
+ + (v(w2)>0.9)*4 + (v(w1)>0.9)*2 + (v(w0)>0.9)*1 )

* STARVE POLE
rpole fraw fdev 1k
cpole fdev VSS {tau/1k}

* EXCESS PHASE IN CYCLES
* The phase is kept as the excess over f0*time so that the integrating node stays small and the
* simulator's relative tolerance does not swamp it.
bphase VSS phase i = 1e-6*v(fdev)
cphase phase VSS 1p
rphase phase VSS 1e12

* PHASES
bp0 p0 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 0/8))))
bp1 p1 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 1/8))))
bp2 p2 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 2/8))))
bp3 p3 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 3/8))))
bp4 p4 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 4/8))))
bp5 p5 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 5/8))))
bp6 p6 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 6/8))))
bp7 p7 VSS v = v(VDD)*0.5*(1 + tanh(6*sin(6.283185307*(f0*time + v(phase) - 7/8))))
.ends
