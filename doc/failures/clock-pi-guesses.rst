Interpolator bench: operating-point guesses fitted to one code
==============================================================

What failed
    The pi bench took about 25 s of CPU a code at tt, close to half an hour a corner, against
    the 8 minutes a corner that CI can give it. Every code after code 0 fell back to gmin
    stepping, which cost twice the transient.

Cause
    The guesses sat in pi_core, pi_select and pi_unit and were fitted at code 0. The unit switch
    lines and the select stages' tail bases, tail emitters and pair emitters follow the code, so
    at any other code Newton started from a wrong point and gave up. The off pair of a select
    stage leaves its common emitter floating about 0.5 V above the on pair's, and a guess that
    misses it is enough to lose Newton. The guess for vmid was still that of the 0.19 V design.

Fix
    The cells carry no guesses, as the extracted netlist will not. The pi and clock benches give
    top-level guesses for the 30 core nets and for the select stages, whose values follow the
    quadrant bits, refit them from the first operating point of the corner and reparse the
    circuit before every run. Both benches use KLU, which gives the same phases to seven digits
    in about two thirds of the time. Every operating point now converges in about 20 Newton
    iterations at tt, ss_cold and ff_cold, and the pi bench takes 373 s of CPU at tt. At ss_hot
    gmin stepping remains, because above about 80 C even a single npn13G2 over its emitter
    resistor needs it in this kit, with or without self-heating. The pi bench takes 552 s there.
