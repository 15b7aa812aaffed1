Interpolator: start-up current sensed at the tails
==================================================

What failed
    A start-up current into ``m`` was taken from a PMOS mirror that carried a 53 uA sink on
    ``vbn`` less twice the current of a tail copy, so it stopped at half the target current. It
    moved ``m`` at 0.5 to 0.9 V/ns, but the limiter tail overshot to 1.6 to 2.9 times its target
    and needed about 2 ns to come back (hand-run copies of the clock deck with iref stepped, on the
    schematic, tt). With the stop moved to 6 % of the target the overshoot was still 1.7 times.

Cause
    The sense sees ``m`` late. ``vbpi`` follows ``m`` through the follower, which saturated on its
    2 kohm collector resistor while it charged ``vbpi``, and near its stop the sense mirror runs at
    a few microamperes, so its gate node is slow. The current kept flowing for 0.2 to 0.4 ns after
    the stop, which is 0.1 to 0.2 V of ``m`` past its target, and the amplifier pulls ``m`` back
    only at its linear rate.

Fix
    The start-up device is a thick-oxide NMOS follower from vcc into ``m`` with its gate on the
    replica load ``rl``. It stops one threshold under ``rl`` by itself, so it needs no sense path,
    and it turns off as the replica current pulls ``rl`` down. The compensation node is now
    0.26 pF instead of 0.94 pF, so the amplifier slews it faster, and the follower's collector
    resistor is 1 kohm, so it no longer saturates while it charges ``vbpi``.
