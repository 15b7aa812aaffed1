Emitter follower sinks over 1.6 V
=================================

What failed
-----------

The divider's output followers first had a plain tail unit as their current sink. At ff_cold
(2.625 V, -20 C) the operating point put 1.605 V across the sink of the follower whose output
was high, above the 1.6 V vce_max of npn13G2, before any overshoot.

Cause
-----

A follower output at level B sits one Vbe (0.89 V at -20 C) under vcc, and the sink's emitter
drops only 0.14 V, which leaves about 1.6 V for the sink.

Fix
---

Every follower sink (dividers and the decoder's t3 followers) has an rppd of 2 kohm per unit in
its collector, a 0.2 V drop at its own current. The largest Vce measured in the cml bench at
ff_cold is then 1.45 V, and the sinks keep at least 0.3 V at ss_cold because level B low is
still near 1.1 V there.
