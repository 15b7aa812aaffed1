Residual ISI from the low-frequency channel loss
================================================

What failed
-----------

With the bleed doublet removed, the best code through the 7 dB line still left about 6 %
of the main cursor in cursors 2 to 8, twice the target of about 3 %.

Cause
-----

About 1 dB of the line's loss is reached below 1 GHz (the skin branches). The emitter
zeros sit at 2 to 4 GHz, so the CTLE leaves a shelf of about 1 dB that decays over four to
six symbols.

Fix
---

CTLE1 got a low-frequency shelf, 100 fF through about 2 kohm across the emitters, switched
with eq2. It lifts the gain by about 1.5 dB near 1 GHz at codes 4 to 7 only, so the
lowest codes keep their flat response. Cursors 2 and up now sum to 3.2 % of the main cursor
at code 6 at tt. A shelf placed at 0.5 GHz instead did not shorten the tail.
