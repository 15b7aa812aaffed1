dmx2 outputs not aligned to ck2
===============================

What failed
-----------

dmx2 was first built like dmx1, with a flip-flop on one edge and a single latch on the other for
each 1:2. The latch outputs follow their input for the whole transparent half and only settle
when the dmx1 stream they copy settles, up to 155 ps after the flip-flop outputs. The middles of
the bits then spread from 262 ps to 341 ps after the rising edge of the 2 GHz clock, and no
single ck2 edge could be within 60 ps of all of them (the closest left bank B's latch outputs
72 ps away).

Cause
-----

A latch output is valid only from its input's change, so its bit is shorter and later than the
flip-flop's, and the converters would also see a wrong bit in the first part of each period.

Fix
---

Each 1:2 of dmx2 is now a flip-flop on the rising edge and a latch plus flip-flop on the falling
edge, so all eighteen outputs change together just after the rising edge. ck2 comes from a pair
on the inverted clock and lands 9 ps from the middle of the bits at tt. This costs 16 latches
(dmx2 now 44) and 2.4 mA.
