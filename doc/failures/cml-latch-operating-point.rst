Operating point of held latches
===============================

What failed
-----------

The operating point of any deck with a latch in hold fed by a latch that tracks (and of the
whole dmx chain) does not converge by plain Newton iteration. ngspice reports that the
temperature limiting function received NaN, then falls back to gmin stepping, which takes about
950 iterations (about 10 s) on the dmx bench. At ff_cold both gmin stepping methods failed on
that bench and source stepping found the operating point.

Cause
-----

The self-heating node of the regeneration pair diverges during the first iterations. The same
two-latch deck converges in 20 iterations with selft=0 on the regeneration pair only, or with a
``.nodeset`` on the latch outputs. On the whole dmx bench, selft=0 on the regeneration pairs
alone still needed 950 iterations, so other devices diverge there too.

What was done
-------------

Nothing in the cells: self-heating stays on, because switching it off would model the devices
cooler than they are. Every bench here reaches its operating point at all four corners. A
deck that cannot afford that can give ``.nodeset`` values to the latch outputs. One run of the
chain with a 10 ps maximum time step stopped with "timestep too small" in the bias block's
reference transistor, so the benches keep the 1 ps step.
