Ring stop state
===============

The first stop state pulled r0..r3 low and r4..r7 high while ``en`` was low. A scratch start-up run at tt
with 0.5 mA and ``en`` low for 20 ns showed 178 uA flowing from the ring supply besides the DAC current, with
r4 at 0.95 V instead of VDD. The ring has no static state, so with both levels forced one stage always has
inputs that contradict its outputs. In that stage the pull-up on r4 and the pull-down on r0 were joined
through the main and cross-coupled devices and the floating starve source nodes.

Every ring node is now pulled low while ``en`` is low, which leaves no path from VDD. A symmetric state alone
would make the start depend on noise, so r4..r7 are released with ``en`` and r0..r3 about 190 ns later
(265 ns at ss) through a kit poly resistor and a MOS capacitor. By then the starve current has set r5..r7
high and r4 low, and the ring starts from the rising edge of r0. While r0 and r1 are held, two stages push
their starve current into the hold devices (1.7 mA at tt and 0.5 mA), which lasts only until the release.

Scratch runs with ``en`` low for 20 ns and then high showed 21 nA from the ring supply besides the DAC current
while ``en`` was low (tt, 0.5 mA), and a ring running at its normal frequency after the release at tt with
0.5 mA and at ss with 0.2 mA.
