Lower data thresholds at the rail
=================================

What failed
-----------

In ``benches/logic/thr_cal_tb.sv`` (behavioural slicers with a 120 mV outer level and DAC
gains from 0.95 to 1.05), the level measurement after lock left a1 and b1 at -85 codes, about
-170 mV against -80 mV, while a3, b3 and both error slicers came within 1.2 mV.

Cause
-----

The rounding of a level to a DAC code sign-extended the level by a concatenation, which is
unsigned in SystemVerilog, so the arithmetic shift of a negative level became a logical one
and the result clamped to +127. While a1 measured its own level it was therefore parked at
+127, read zero on every -3 symbol and drove its level to the -127 step rail, and the stored
ratio took that value.

Fix
---

The concatenation is cast to signed before the shift. a1 and b1 now end at -80.2 and
-80.8 mV, and -66.2 and -67.0 mV after the outer level falls to 100 mV.
