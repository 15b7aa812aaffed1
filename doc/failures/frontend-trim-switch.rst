Termination trim switches near 1.6 V
====================================

What failed
-----------

The first plan for the trim legs was an rppd resistor with a thick-oxide NMOS switch to
the centre tap, gate at vcc. A 10 um switch measured 12 kohm at tt.

Cause
-----

With source and drain at 1.6 V the NMOS has 0.9 V of gate drive less a body effect of
1.6 V, and is nearly off. A thick-oxide PMOS with its gate at ground does conduct, but at
about 12 kohm um with the well on vcc and 8.4 kohm um with the well on the centre tap.
Covering -20 to +17.5 % needs about 4 mS of switched differential conductance, so a
resistor in series with each switch would have needed two to three times the switch width
and 25 to 45 fF on each pad.

Fix
---

Each trim leg is a PMOS across the two pads with nothing in series, its well on the centre
tap. The four switches add about 11 fF a side when open. The step size then follows the
PMOS corner (the trim range at ss_hot is 94 to 127 ohm), which the tester's search absorbs.
