Interpolator: one limiting stage at ss_hot
==========================================

What failed
    With near-sinusoidal I and Q and the sum node held to 5 ps, the single limiter at the core
    output reached only 78 to 91 % of the replica target at ss_hot (swing error 21.9 %, limit 10).
    Driving the unit pairs harder brought it to 12.3 %, and only at the cost of the INL spread
    in clock-pi-edges.

Cause
    The sum node amplitude is capped by 16 unit currents into 46 ohm, and it dips to about 0.75
    of its end value at mid-quadrant codes. At 105 C the limiter needs about four times 2Vt
    (65 mV) to square a sine, and at ss the stage itself is slow for a sine input.

Fix
    A CML gain stage of five replica units with a 0.3 V swing now sits between the sum node and
    the limiter, both biased from the replica loop. Unit currents dropped from 0.25 to 0.2 mA to
    pay for it, and the core still takes less than its share of the power budget.
