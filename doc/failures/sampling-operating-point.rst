Sampling bench: operating point
===============================

What failed
    With the slicer input pins driven by an ideal voltage source, the operating point of the
    sampling bench failed at tt after dynamic gmin stepping, true gmin stepping, source stepping
    and the transient operating point had all given up. The slicer alone with bias, dacbias and
    ideal clock and input sources failed the same way. With the input behind 140 ohm, true gmin
    stepping converges, but it takes 25 to 40 s, and it failed again for the same deck once
    ``.option noopiter`` skipped the first Newton attempt.

Cause
    Plain Newton does not reach this deck's operating point even from ``.nodeset`` values taken
    from a converged solution for every node. ngspice reports that the temperature limiting
    function received NaN in the first iterations. Removing parts of a scratch copy of the
    slicer showed the trigger: the deck converges by plain Newton in 2 to 5 s as long as no MOS
    of the slicer (threshold DACs, cascodes, keep-alive sinks) hangs on ``vbdac`` and
    ``vbcas``, and diverges with any of them. ``.option rshunt`` from 10 Mohm to 1 Tohm did not
    help.

Fix
    Nothing in the cells. The bench drives the pins through 140 ohm a side, the CTLE2 load that
    drives them in the lane, and leaves ngspice its default sequence of methods. The eight
    trials of a bisection share one transient, so each corner pays for eight operating points
    (two step directions at four codes) instead of seventy-two.
