Slicer DAC capacitance on the preamplifier emitters
===================================================

What failed
-----------

In the first cut the threshold DAC sank its current straight from the preamplifier
emitters, through a sign switch of a few hundred ohms. At code 100 and tt the AC run
showed the differential gain rising by 0.65 dB between 100 MHz and 1 GHz, and the
common-mode to differential gain reaching -12 dB at 1 GHz (-23 dB at DC).

Cause
-----

The drains of 127 binary units and their sign switch put about 200 fF on the active
emitter only. Behind the switch resistance this forms a pole near 1 GHz on one side of
the degenerated pair, so the pair is unbalanced at high frequency and a data transition
pumps charge into the DAC node that is still flowing at the next decision.

Fix
---

A wide thick-oxide cascode per side (gate on ``vbcas``) now sits between each emitter
and the DACs. Both emitters see the same small drain capacitance whatever the code, and
the DAC node can be as large as matching needs.
