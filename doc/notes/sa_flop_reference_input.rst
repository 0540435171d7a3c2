sa_flop second input from a VDD/2 reference
===========================================

The first sa_flop compared d with a VDD/2 divider of two xhigh_po resistors. With d low, only the
reference-side input device discharged its output, at 0.45 V of overdrive, and the output needed about
600 ps to fall (``sa_flop`` bench at tt, first version, which stopped with "q of the settled flop did not
toggle"). The second input is now d inverted inside the cell, so either decision gets the full swing on
one side. The resistors and their 9 uA of static current went with it.
