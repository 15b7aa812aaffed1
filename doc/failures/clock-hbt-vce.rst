Clock path: Vce over 1.6 V at ff_cold
=====================================

What failed
    A check of every HBT operating point at ff_cold (vcc 2.625 V) found the vbpi follower
    at 1.67 V Vce, the vmid current sink at 2.3 V and clkbuf's follower sinks at 1.63 V, all
    above the model's vce_max of 1.6 V. The gain-stage tail sat at 1.55 V.

Cause
    Each had its collector at vcc or one Vbe under it and its emitter near ground.

Fix
    Collector resistors: 2 kohm on the follower, 9 kohm on the vmid sink (which also keeps its
    Vce above 0.5 V at ss_cold), 100 ohm on the gain-stage and limiter tails, 100 and 400 ohm on
    clkbuf's sinks. The clock bench prints the largest Vce of these devices at every corner.
