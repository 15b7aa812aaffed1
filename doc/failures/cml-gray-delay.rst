Decoder slower than 15 ps
=========================

What failed
-----------

The first decoder had 0.5 mA in both the MSB buffer and the LSB XOR, with 0.28 V of swing.
Into two dmx1 latch inputs and 150 um of wire, the LSB took 17 ps from t3 at tt against a
15 ps budget. t1 to LSB and t2 to MSB were near 11 ps.

Cause
-----

t3 reaches the XOR's lower pair through its followers and must steer the current through the
upper pairs, and the 560 ohm loads with about 40 fF gave a 22 ps output time constant.

Fix
---

The XOR tail went to 0.9 mA (311 ohm loads, same swing) and the MSB buffer to 0.6 mA. The
worst LSB delay is now 11.2 ps at tt and 14.6 ps at ss_hot, for 1.9 mA a decoder.
