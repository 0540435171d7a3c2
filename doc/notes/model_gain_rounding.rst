Gain mantissa that rounds to zero in the RTL
============================================

The logic bench's first cocotb run (development plant, band table of 450 MHz plus 4.8 MHz a band) failed
every lock case at N = 12 with cal_fail, while the logic's cycle model locked on the same plant. Run side
by side, RTL and model agreed on every output until the first cycle of ACQUIRE, where the RTL applied
Kp = 0 and the model Kp = 8 x 2^10.

KMEAS was 380. The gain quotient 3019899 / 380 = 7947 has its top five bits at ones, so rounding it to a
4-bit mantissa carries into the exponent. ``normalise`` in ``plevane_ctrl`` forms ``5'((top + 5'd1) >> 1)``,
whose sum is five bits wide, so 31 + 1 wraps to 0 and the mantissa comes out 0 with the old exponent.
``model/logic.py`` computes the same rounding in Python integers and gets 8 with the exponent one higher.

The quotient's top five bits are ones for K of 369 to 380 and 738 to 761, which lie inside the accepted
window at every ratio (at N = 12, K of 0.94 to 0.97 times its expected 393). The logic bench keeps the case
``gain_rounding_n12``, a plant whose K is 375, and the case fails until the sum is widened by a bit.
``tests/test_logic.py`` did not reach these quotients.
