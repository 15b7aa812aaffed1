Peaking divider wanders when the clock starts
=============================================

What failed
-----------

With the feed-forward capacitors 1.6 times the flat value, the divider gave 0.74 of the input
step at high frequency against 0.57 at DC, which let the clock through at ss_hot in the converter
bench. In the demux8 bench, where the clock starts after 1.5 ns at rest, the clock converter at
ss_hot gave 85 to 90% duty for the first 8 ns and the 1:8s lost bits.

Cause
-----

The divider nodes settle through about 130 kohm with a time constant near 10 ns. Any high-frequency
gain above the DC ratio turns a change in the signal's average into a slow offset between ap and
an, which the 2 GHz clock at ss_hot could not absorb.

Fix
---

The feed-forward capacitors were set to the flat value (28 fF) and the mirror devices were widened
from 2 to 3 um, which keeps the pair in saturation at ss_hot and restores the speed.
