Clock benches: source coupling and settling
===========================================

What failed
    The first pi bench coupled its sources through 1.35 pF and measured the second clock
    period. Quadrant 0 spanned 100 degrees on the rising edge and 86 on the falling edge.

Cause
    Through 100 ohm, 1.35 pF tilts an 8 GHz square by 116 mV, so a start at the mean charge
    leaves an offset that decays with 135 ps, and the shaping poles of the select stage need
    about three periods to forget the balanced start.

Fix
    9.6 pF coupling (8 mV tilt) and three periods of settling before the measured one. The
    phase of every code then agrees with a 1 ns run within 0.5 degree.
