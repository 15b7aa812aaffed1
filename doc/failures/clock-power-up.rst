Clock bench: core power-up at ff_cold
=====================================

What failed
    The power-up run of the clock bench stopped at ff_cold with "timestep too small" at the
    first time point after the operating point, blamed on the ibpi sink of ``bias``. The cells
    as they were before the operating-point guesses left them, and the bench as it was, failed
    the same way. tt, ss_hot and ss_cold ran.

Cause
    The run ramped only the core supply, with ``bias``, qbuf and clkbuf already at full vcc.
    With the core at 0 V the ibpi sink, every tail on vbn and the select pairs driven by qbuf sat
    in deep saturation, a state the chip never sees because all of these blocks share one vcc.
    ngspice found that operating point, but could not take the first step from it at ff_cold
    with any solver, integration method or iteration limit tried. A single saturated npn13G2
    steps from the same state without trouble.

Fix
    The power-up run ramps vcc of every block together from 0 V, with vdd and the 100 uA
    reference present, as on the chip. The replica loop still starts from zero tail current.
