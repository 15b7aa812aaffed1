Bias and clock-pair HBTs over 1.6 V
===================================

What failed
-----------

In the lane's first start run at tt, the interpolator's reference sink XQpi in ``bias`` sat at
2.06 V Vce and the off device of dmx2's ck2 pair at 1.64 V, both over the 1.6 V of npn13G2.
The beta helper XQbh was at 1.57 V, and by hand it and the reference unit XQref reach about
1.65 V at ff_cold.

Cause
-----

Each of these devices had its collector on a node near vcc or one Vbe under it, with nothing
to take up the rest of the supply. The ck2 pair was driven at level B, so its common emitter
sat two Vbe under vcc while the off device's collector stayed at vcc.

Fix
---

- XQref, XQbh and XQpi have collector resistors of 3, 1 and 8.6 kohm, which drop 0.3, about
  0.5 and 0.86 V at their standing currents.
- The ck2 pair takes I2 at level A from the divider's latch (``cmldiv`` ports ``iap``,
  ``ian``), so its emitter sits one Vbe under vcc. Its tail then rose to about 1.5 V, so the
  tail has a 1.5 kohm collector resistor.
- The lane prints the largest Vce of all its HBTs from the first symbol on, and the project
  row ``hbt_vce`` holds it to 1.6 V at every corner.
