CTLE code settling in the pulse bench
=====================================

What failed
-----------

The first ``pulse`` deck stepped the CTLE code from 0 to 7 with 1.5 ns between each code
step and its pulse. At ss_hot code 4 gave the cursors of code 3 to within 1 % (main cursor
150.7 and 150.0 mV, h1 0.136 and 0.135), and at tt code 4 gave a main cursor of 103 mV
between 151 mV (code 3) and 128 mV (code 5). Only the step from 3 to 4 changes all three
code bits.

Cause
-----

The code level shifters of CTLE1 and CTLE2 are slow to pull a switch gate up. Their
cross-coupled thick-oxide PMOS (0.3/0.4 um) charges the gates of the degeneration and
capacitor switches. With both stages alone at ss_hot and the code stepped from 3 to 4, the
eq2 capacitor switch gate of CTLE1 crossed half of vcc 6.5 ns after the step and 90 % after
8.1 ns, and the eq0 degeneration leg gate took 2.9 ns to 90 % (schematic, scratch transient).
The codes are static in operation, so the cell was not changed.

Fix
---

``pulse`` now waits 10 ns after each code step, and ``fe`` starts its line run 5 ns after
the step from code 7 to 6. With the line run 1.2 ns after the step, ``fe`` gave an outer
level of 122 mV at ss_hot, and 131 mV with the 5 ns wait. ``pulse`` takes the eight codes
in 108 simulated ns, about 27 minutes a corner.

Status
------

``pulse`` now runs each code as a deck of its own with the code set from the start, so no
code steps within a run. ``fe`` runs the channel first at the chosen code and steps to
code 7 just after switching the channel out, and its direct run starts 8.6 ns after that
step.
