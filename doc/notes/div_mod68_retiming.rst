div_mod68 retiming
==================

With C2MOS retiming flops fed from a third p4 inverter, s4 and fb settled 378 ps after p4 at tt (fb
falling, 40 fF). The slave's PMOS stack waited for cn4 and then pulled sl up slowly, because SKY130's PMOS
is about three times weaker than its NMOS. Giving cn4 its own branch and a wider stack brought this to
342 ps. A pass-gate slave then switches on cp4 alone, and s4_settle_ps fell to 302 at tt.

The divider bench at 1.3 GHz and tt next showed s4 one cycle late in states 2, 6 and 10. s41 was
sampled from c0b through an inverter and a C2MOS master, which added about 150 ps of setup after s1
had settled. The retiming flops now sample s directly through a pass-gate master and are non-inverting,
so ``f_max_ghz`` at tt rose from 1.0 to 1.3. Pass gates are safe here only because s and fbd hold still
for at least 150 ps on both sides of each p4 edge.
