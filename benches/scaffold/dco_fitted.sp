* Behavioural DCO of the settling run: a 20-bit word in steps of res Hz about f0 at its middle, the
* starve node's pole, eight phases, and sine copies of p0 and p4 for the divider. The bits enter as
* voltages, not thresholds, so that a word change whose bits ramp together moves the frequency without a
* glitch.
.subckt dco_fitted VDD VSS w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ p0 p1 p2 p3 p4 p5 p6 p7 c0 c4 f0=800e6 res=250 tau=10n

* WORD TO MHZ FROM F0
bword fraw VSS v = 1e-6*res*(( v(w19)*524288 + v(w18)*262144 + v(w17)*131072 + v(w16)*65536 + v(w15)*32768 + v(w14)*16384
+ + v(w13)*8192 + v(w12)*4096 + v(w11)*2048 + v(w10)*1024 + v(w9)*512 + v(w8)*256
+ + v(w7)*128 + v(w6)*64 + v(w5)*32 + v(w4)*16 + v(w3)*8 + v(w2)*4 + v(w1)*2 + v(w0)*1 )/v(VDD) - 524288)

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

* DIVIDER PHASES
* Their crossings stay close to a straight line between time points much longer than a phase edge, so a
* crossing found by interpolation is good to a few ps at any step.
bc0 c0 VSS v = v(VDD)*0.5*(1 + sin(6.283185307*(f0*time + v(phase))))
bc4 c4 VSS v = v(VDD)*0.5*(1 + sin(6.283185307*(f0*time + v(phase) - 4/8)))
.ends
