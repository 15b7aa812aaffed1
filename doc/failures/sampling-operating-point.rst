Sampling bench: operating point
===============================

What failed
    With the slicer input pins driven by an ideal voltage source, the operating point of the
    sampling bench failed at tt after dynamic gmin stepping, true gmin stepping, source stepping
    and the transient operating point had all given up. The slicer alone with bias, dacbias and
    ideal clock and input sources failed the same way.

    With the input behind 140 ohm, true gmin stepping converges at tt in 25 to 40 s, but not for
    every code and step direction. In a first version with a fresh operating point for each of
    the eight bisections, the one at code 32 with a rising step failed at tt, and other
    variants failed at other runs. At ss_cold and ff_cold (-20 C) the single operating point of
    the present bench fails at every code and input level tried.

Cause
    Plain Newton does not reach this deck's operating point, even from ``.nodeset`` values
    taken from a converged solution for every node, and ngspice reports that the temperature
    limiting function received NaN in the first iterations. Whether a continuation method then
    gets through depends on details that have nothing to do with the circuit. The same netlist
    converged in a deck written by hand and failed as signoff writes it, and ``.option
    noopiter`` turned a converging case into a failing one. With the slicer's MOS (threshold
    DACs, cascodes, keep-alive sinks) taken out of a scratch copy, the deck converges by plain
    Newton in 2 to 5 s at tt, and one unconnected MOS added back brings gmin stepping again.
    At ss_cold the slicer bench and the clock path without the slicer both converge; together
    they do not.

    Tried without success at both -20 C corners: gminfactor of 2, KLU, nodesets at the
    corner's own bias levels, and starting at code 16, 32 or 48. At ss_cold also: gmin of
    1e-10, the 10 Mohm across the reference that the lane has, the latch outputs held at a
    decided state for the operating point, and an input of 0 or +20 mV. At tt, ``.option
    rshunt`` from 10 Mohm to 1 Tohm did not bring plain Newton through, and holding the clkbuf
    predriver in one state for the operating point made three of eight runs fail. A power-up
    from 0 V with ``uic`` in the same transient converged at ss_cold, but at tt it left the
    clock crossing 12 ps from its place and the transient then stopped with "timestep too
    small".

What was done
    Nothing in the cells. The bench drives the pins through 140 ohm a side, the CTLE2 load that
    drives them in the lane, and leaves ngspice its default sequence of methods. All 64 trials
    run in one transient from one operating point at code 0, which converges at tt and ss_hot.
    The bench has no figures at ss_cold and ff_cold until the operating point there is found.

The bench now powers up from zero supplies in one transient, as the lane does, and so needs no
operating point at any corner (``doc/failures/sampling-power-up.rst``).
