Transmitter common mode through the channel
===========================================

What failed
-----------

The first ``pulse`` deck through the lane's channel took the transmitter's common mode from a
copy of the termination's centre tap, as ``fe`` had done with the lumped stand-in line. The
tap then hung low after vcc came up at 1.5 ns. At tt it was 0.30 V at 2.8 ns, fell back to
0.17 V at 3.2 ns and was still 0.37 V at 5.4 ns, against about 1.70 V settled (scratch
``pulse`` deck with the launch at 3 ns, schematic, tt).

Cause
-----

The copy closes a loop through the channel. The pads hold the tap through the two 59 ohm legs
(29 ohm) against the divider's 1.34 kohm, and the channel brings the copy to the pads one
flight later, about 1.3 ns. The tap therefore follows its own value of one flight earlier
and closes only about 6 % of its error in each flight, which would take about 100 ns to come
within 1 %. The stand-in line delayed the copy by 74 ps, so there the same loop settled in a
few nanoseconds.

Fix
---

The transmitter sources now sit on a copy of the divider alone (two rppd resistors as
``term``'s, behind a unity voltage source), which follows vcc and has no path back from the
pads. The tap was then at 1.60 V at 3 ns and at 1.70 V from 4 ns on (scratch ``pulse`` deck
with the launch at 8 ns, schematic, tt). The tap then creeps on towards the copy: at tt it is
1.7081 V at 12 ns and 1.7195 V at 30 ns against the copy's 1.7241 V (``pulse``, schematic, tt,
launches at 12 and 30 ns), a common-mode offset at the pads only.
