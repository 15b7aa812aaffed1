Strobe drifted behind a falling-edge flip-flop
==============================================

What failed
-----------

The load strobe came from a true single-phase flip-flop clocked on the falling edge, fed by a
rising-edge flip-flop. In demux8 at tt its falling output moved 40 to 140 ps later on every
word and glitched once.

Cause
-----

The path from the rising-edge flip-flop to the falling-edge one has half a period less one
clock-to-output delay and one inverter, about 100 ps at tt, and the slow falling edge of the
first inverter on the clock pin shortened the low phase further. The second flip-flop sampled
during its input's transition.

Fix
---

The falling-edge flip-flop was replaced by a clocked-inverter latch that is open while the
internal clock is low. The input settles while the latch is closed, so there is no setup race,
and the latch output drives the strobe chain directly.
