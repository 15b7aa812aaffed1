Shift register took the next bit
================================

What failed
-----------

In the first demux8 run every word was rotated: the first shift-register stage took bit k + 1 on
clock edge k, with only 50 ps left before the end of that bit.

Cause
-----

The clock reaches the flip-flops through the divider's input and spine driver and the 1:8's own
clock buffer, about 0.69 ns after the converter output, while the data passed two inverters
(0.05 ns).

Fix
---

The divider drives the spine four stages from its pin and each 1:8 adds two, and the data input of
each 1:8 now passes six inverters with gate loads that give them about the same fan-out. The data
path is 15 to 30 ps longer than the clock path at every corner.
