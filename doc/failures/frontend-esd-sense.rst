Transient stop with a sense source on the ESD supply pin
========================================================

What failed
-----------

The fe testbench first fed the vcc pin of both pad cells through a zero-volt source to
measure the ESD current. At ss_cold the transient stopped at 0.74 ns with "timestep too
small" on that source's branch, although no diode was near forward bias.

Cause
-----

Not found. The stop went away when the source was replaced by 1 mohm, and again when the
pin was tied to vcc.

Fix
---

The pad cells are tied to vcc, and the testbench reads the conduction current of each ESD
diode from the diode itself (its current less its capacitive current) together with its
largest junction voltage.
