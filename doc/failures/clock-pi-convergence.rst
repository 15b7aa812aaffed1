Interpolator: operating point did not converge
==============================================

What failed
    With thin-oxide NMOS switches in series with the select stage tails, the core's operating
    point needed 1300 to 37000 iterations and failed at some corners; the deselected pair's
    emitter node floated behind an off switch. With the full core and the replica loop, Newton
    still fell back to gmin or source stepping at every corner, about 5 s an operating point.

Cause
    A floating node behind an off MOS switch, and a large circuit with a high-gain loop that
    plain Newton does not reach from zero. At 105 C every npn13G2 operating point needs gmin
    stepping in this kit, even a single device with an emitter resistor.

Fix
    The select stage switches its tail bases instead (pass gate to vbn or pull-down to ground),
    so no switch sits in a current path. The pi and clock benches start each run from
    operating-point guesses fitted over the corners, which brings Newton to 20 to 40
    iterations except at ss_hot, where gmin stepping remains.
