Replica loop: latched at zero current
=====================================

What failed
    Two first cuts of the replica amplifier had a second operating point with the unit tails
    off. With an HBT input pair whose collector fed the master node directly, the pair
    saturated when the replica drew no current (base at vcc, collector one Vbe lower), so the
    replica load current flowed into its base and the loop sat at vbpi = 0.37 V. With an NMOS
    input pair feeding the same node, the NMOS went into triode with drain and source equal and
    the node stayed at the pair's source voltage. Both states were valid operating points and
    Newton found them at every corner.

Cause
    The amplifier output sank or passed current toward a node that must rise for the loop to
    start, so nothing charged it while the replica current was zero.

Fix
    The amplifier now sources into its output through a PMOS mirror, so at zero replica current
    it drives the follower's base up with its whole tail current; the tails cannot stay off.
    The bench ramps the core supply from 0 V at every corner and checks the replica error after
    it settles.
