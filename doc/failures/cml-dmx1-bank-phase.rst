dmx1 bank A clocked on its own data transitions
===============================================

What failed
-----------

In whole-lane runs at tt (schematic) the LSB streams were wrong on the same symbol indices, about
14 in 146 symbols, at every interpolator code and threshold code that was tried. Every slicer
decision and every Gray decoder output was right.

Cause
-----

dmx1 and its benches were built on the plan's timing, with bank A data changing 49 ps after the
slicer clock edge (35 ps slicer clock-to-Q and 15 ps decoder). The slicer's clock-to-Q is about
12 ps at tt and the decoder's delay 8.7 to 14.6 ps over the corners (gray bench), so in the lane
at tt bank A's decoder outputs change 18 to 25 ps after the rising edge of ckp - ckn. The 8 to
4 GHz divider puts I4 18.0 to 18.3 ps after that edge in the same lane, and bank A's dmx1
latches, which ran on I4, sampled their data on its transitions with 0 to 1.7 ps of margin.

The dmx bench with its stimulus moved to this timing (bank A data 24 ps after the slicer edge)
and the previous dmx1 gives a bank A hold slack of only 2.4 ps at tt, but no errors. Its data
comes from clean source buffers rather than decoders, so the bench alone did not show the fault.

Fix
---

Every bank A latch of dmx1 now runs on Q4 and every bank B latch on I4. Only the data latches
changed phase, because the error flip-flops already ran there. Each bank is read about 60 ps
after its data changes.

With that change alone the dmx bench found 24 bit errors in 96 at tt. At each edge of I2 the
outputs of bank A now hold its samples k and k+1 and those of bank B its samples k-1 and k, so
dmx2 put the symbols out in the order 2k, 2k-1, 2k+2, 2k+1 and so on. dmx2 now assigns bank B
to the even phases of the word and bank A to the odd ones, and each word holds symbols 2i+1 to
2i+8 in order. The error streams moved from phases 6 and 5 to 5 (a_err) and 4 (b_err). Swapping
the edges of bank B's flip-flops and latches in dmx1 instead would have kept bank A on the even
phases, but by the bench's timing bank B's phase-1 outputs would then settle only about 27 ps
before the I2 edge. That variant was not simulated.

The dmx bench (schematic) after the fix, with bank A data 24 ps after the slicer edge:

==============================  =======  =======  =======  =======
Figure                          tt       ss_cold  ss_hot   ff_cold
==============================  =======  =======  =======  =======
bit errors (of 96)              0        0        0        0
error-stream errors (of 12)     0        0        0        0
a_err phase                     5        5        5        5
b_err phase                     4        4        4        4
first symbol of the word        5        7        3        1
bank A setup slack (ps)         59.6     62.0     65.3     54.6
bank A hold slack (ps)          64.9     62.6     59.3     69.9
bank B setup slack (ps)         59.5     61.9     65.0     54.4
bank B hold slack (ps)          65.0     62.8     59.6     70.1
error setup slack (ps)          71.6     74.1     77.4     66.2
error hold slack (ps)           52.7     50.1     46.6     58.0
dmx2 setup slack (ps)           91.6     95.9     105.7    77.6
dmx2 hold slack (ps)            32.4     29.4     24.1     39.9
==============================  =======  =======  =======  =======

The error rows are the smaller of the two banks. The divider start state differs between the
corners, and the word starts where the state rule of ``doc/cml.rst`` predicts at each. With this
change the whole lane at tt carried 140 PRBS7 symbols with no symbol error (lane, schematic).
