Reference before vcc
====================

What failed
-----------

With the reference on while vcc ramped, the review found the latch tails on vbn saturated near
vcc = 1.8 V, each drawing its emitter current through its base. The beta helper XQbh, with its
collector on vcc, fed them about 24 mA at some 24 mW. The lane's own power-up could not show
this, because it brings the reference up after vcc, and then the tails are off while vcc ramps.

Cause
-----

The reference is an input with no enable, and nothing limited the helper's collector current.

Fix
---

XQbh has a 1 kohm collector resistor. The ``powerup`` bench runs the lane with the reference on
from t = 0 and vcc ramped under it over 10 ns, with vdd at 0 and at 1.14 V. The helper's peak
current is 1.14 and 1.12 mA at ss_cold and 1.18 and 1.14 mA at ff_cold (vdd at 0 and 1.14 V),
at most 0.78 mW, against the 2 mA of the project row ``helper_current``.
