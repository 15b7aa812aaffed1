Long pulse tail from the cap-bank bleed resistors
=================================================

What failed
-----------

The switches of the emitter capacitor bank first had 10 kohm bleed resistors from each
switch node to its emitter, in parallel with the capacitor halves. Through the 7 dB line
the pulse response kept 12 to 15 % of its main cursor in the cursors beyond the first.

Cause
-----

A bleed across a capacitor of 24 to 48 fF forms a pole-zero doublet at 0.15 to 0.35 GHz
whenever the switch is closed, which settles over many symbols.

Fix
---

The bleeds now go from the switch nodes to ground. In the closed state they only load a
virtual ground, and the switch gets 2.4 V of gate drive instead of 1.5 V, so it is smaller
for the same resistance. The remaining tail came from the line's slow loss, see
frontend-low-frequency-tail.
