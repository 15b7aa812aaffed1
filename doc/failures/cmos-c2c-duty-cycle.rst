Single-ended converter output skews with the corner
===================================================

What failed
-----------

With one NMOS pair and one PMOS mirror (output at the drain of the pair) the 2 GHz clock came out
at 33% duty at ss_hot and 67% at ff_cold: rising output edges were 85 ps early at ff_cold and
77 ps late at ss_hot.

Cause
-----

The output node swings from the tail node (0.1 V at ss_cold, 0.4 V at ff_cold) to vdd, so the
next inverter's threshold sits at a different fraction of the swing at each corner. At ss_hot the
weak PMOS mirror makes the rising edge slow instead.

Fix
---

Two halves share the tail and give complementary outputs. Each passes two inverters, and a keeper
of nearly the buffer's strength ties the two nodes together, so every output edge is the mean of
a rising and a falling half edge. The clock duty is now 45 to 51% at the four corners.
