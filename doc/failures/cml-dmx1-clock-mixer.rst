dmx1 clock from an I/Q mixer
============================

What failed
-----------

The first cut of dmx1 clocked each bank from a local buffer whose output was the sum of the
divider's I and Q phases, to put the sampling edge midway between them and so in the middle
of the 8 Gb/s eye. Below about 20 fF at the mixer load, the sum of two steps 62.5 ps apart kept
a flat shelf at zero and the clock crossed zero three times a cycle. With 20 fF the crossing was
clean, but the filter added about 25 ps, which put the sampling point 20 ps past the middle.
Moving one tail unit between the I and Q pairs moved the edge by 40 ps, so the phase would have
followed every current and amplitude mismatch.

Cause
-----

The divider edges (about 20 ps) are short against the 62.5 ps between I and Q, so a mixer needs
heavy filtering to give one clean crossing, and the filter delay is as large as the shift the
mixer was meant to give.

Fix
---

The mixer was dropped. Bank A samples on I and bank B on Q straight from the divider's
followers, and the error flip-flops take the other phase. The sampling point then sits 21 to
27 ps after the middle of the data eye over the four corners, which leaves the hold side as the
smaller margin (see the timing table in ``doc/cml.rst``).
