Interpolator: fast edges at the unit pairs
==========================================

What failed
    The first cut drove the unit pairs from a fully switched select stage through a single
    12 ps pole, an edge of 25 to 31 ps (0 to 100 %) at the pairs. With one set of unit weights
    the phase steps within a quadrant ran from 4.4 to 25.6 degrees per two codes at ff_cold and
    from 9.1 to 12.9 at ss_hot: an endpoint INL within the quadrant of 14 degrees at ff_cold against 5 at ss_hot.

Cause
    Trapezoid-like I and Q currents give an S-shaped phase error whose size depends on the edge
    rate against the 31.25 ps spacing of the phases. RC edges are also asymmetric, which adds a
    tilt no symmetric weight set can remove. The edge rate moves by about 20 % over the rppd,
    cap and HBT corners and with Vt, so no one set of weights fits every corner.

Fix
    Two shaping poles of about 25 ps in the select stage make the I and Q currents nearly
    sinusoidal. The error is then close to the arctangent shape, which hardly moves with the
    corner, and fixed unit weights remove it. The edge at the pairs becomes about 50 ps, and the
    swing at mid-quadrant codes is restored after the sum node (see clock-pi-limiter).
