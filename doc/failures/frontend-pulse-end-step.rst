Pulse deck stopped on its last time point
=========================================

What failed
-----------

The first ``pulse`` decks through the channel, with the launch at 3 ns and the run ending
2.5 ns later, stopped at exactly 5.5 ns at codes 5 and 6 with "timestep too small" (a step of
2.5e-24 s, trouble with ``xbias.xqbh``), after 2785 good time points (scratch ``pulse`` run,
schematic, tt).

Cause
-----

Not found. The stop came at the final time of the run and nowhere before it, which points at
a breakpoint lying within rounding of the end. The channel's T elements set breakpoints one
delay after each corner of their inputs, so the transmitter's corners come back at many
sums of the line delays.

Fix
---

The same deck ending 1.3 ps later ran through (55 CPU-s). The decks now run 3.7 ps past the
end of the written response, and a deck that still stops fails the bench.
