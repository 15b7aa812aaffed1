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

- XQref, XQbh and XQpi have collector resistors of 3, 1 and 8.6 kohm. XQref and XQpi drop 0.3
  and 0.86 V at their 100 uA. XQbh drops only what the tail base currents draw, so it still
  sees 1.55 V at ff_cold (lane), where beta is highest.
- The ck2 pair takes I2 at level A from the divider's latch (``cmldiv`` ports ``iap``,
  ``ian``), so its emitter sits one Vbe under vcc. By hand its tail would then sit near 1.5 V
  at ff_cold, so the tail has a 1.5 kohm collector resistor. In the lane the off device sees
  0.90 to 1.02 V and the tail 0.87 to 1.24 V over the four corners.
- XQdac sees 0.94 to 1.35 V in the lane.
- The lane prints the largest Vce of all its HBTs from the first symbol on, and the project
  row ``hbt_vce`` holds it to 1.6 V at every corner.

With the launch moved from 30 to 12 ns, XQbh read 1.687 V at ff_cold, because the window now
includes the end of the bias line's settling. A 12 kohm bleed from the helper's collector to
vss (``XRcbl``, added for the reference-off state in ``bias-reference-off.rst``) takes 0.2 V
more across its 1 kohm, and the largest Vce from the launch on is now 1.45, 1.34, 1.36 and
1.58 V at tt, ss_hot, ss_cold and ff_cold (``lane``, schematic), clkbuf's XQpt the largest
at ff_cold.
