Pi bench: one operating point at ss_hot under KLU
=================================================

What failed
    With the 0.26 pF compensation node and the start-up follower in pi_core, the pi bench stopped
    at ss_hot at code 46. Dynamic and true gmin stepping, source stepping and the transient
    operating point all failed, blamed on the reference transistor of ``bias``. The other 67 runs
    at ss_hot, all runs at the other corners and the clock bench converged.

Cause
    A method problem, not a circuit one. The same deck reduced to code 46 converges with the
    default solver, and its phase agrees with the later KLU result to 4 fs. Under KLU, raising
    itl1 to 1000 or gminsteps to 100 did not help, while a larger gmin (1e-11) or a 1 pS shunt on
    every node (rshunt=1e12) did.

Fix
    The pi bench keeps KLU and sets rshunt=1e12. The shunts carry picoamperes; at tt and ss_cold
    they moved the INL and the swing error by less than 0.003 (pi, with and without).
