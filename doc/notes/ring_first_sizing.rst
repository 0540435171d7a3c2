Ring frequency at the first sizing
==================================

The first ring had main inverters of 8/16 um, cross couples of 4/8 um and P starve devices of twice the diode.
The ``ring`` testbench at tt gave ``f_low_mhz`` = 853 at 0.28 mA, where 450 MHz was wanted, and a scratch run
at 0.5 mA gave 1295 MHz at 3.8 mW. The ring nodes carried about 100 fF where 145 fF is needed for 800 MHz
within the 3.5 mW budget.

The inverters were widened to 15/22.5 um and 7.5/11.25 um and the P starve ratio was lowered to 1.5. The ring
testbench at tt now gives ``f_mid_mhz`` = 797 and ``ring_power_mw`` = 3.42.

Frequency is not proportional to the DAC current. Over 0.2 to 0.75 mA it follows roughly I^0.78 at tt
(383 MHz at 0.2 mA, 1071 MHz at 0.75 mA). We think the charge held on each stage's starve source node, which
returns to the rail between edges, is the cause, but we have not confirmed it. Wider inverters did not change
the exponent (the ratio of f at 0.28 mA to f at 0.5 mA went from 0.659 to 0.643), so the DAC range is set
from the measured curve instead.
