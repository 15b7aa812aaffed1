Threshold DAC step error at the MSB
===================================

What failed
-----------

With 2.2/2.2 um units the threshold DAC's largest DNL reached 0.74 LSB at tt in the third of
the five fixed-seed mismatch samples of the ``thdac_dnl`` row (thdac, schematic; the five
samples gave 0.15 to 0.74 LSB), against the row's 0.5 LSB. The worst steps are the MSB
transitions, from +63 to +64 and from -63 to -64.

Cause
-----

At the MSB transition all 127 units change sides, so the step's random error is the
mismatch of 64 units against 63, which grows as the square root of 127. The units were made
small to cut the gate capacitance on ``vbdac`` (``doc/failures/slicer-dac-gate-line.rst``),
and their mismatch grows as one over the square root of their area. The earlier 8/4 um units
gave 0.11 to 0.17 LSB in five samples of the same bench (thdac, tt, hand-run seeds).

Fix
---

None yet. A DNL of 0.74 LSB keeps the DAC monotonic. It widens one step per sign to 1.74 LSB,
so a data threshold rounded in that step can be up to 1.7 mV off instead of 1 mV.

These attempts did not work (thdac bench, tt, mismatch samples):

- Units of 2.5/1.25 um (a tenth of the earlier gate, gm/Id 8 /V) gave 0.30 to 0.55 LSB in five
  hand-run seeds, and units of 3/1.5 um gave up to 0.56 LSB in fifteen.
- Units of 2.8/2.8 um (a quarter of the earlier gate) gave 0.58 LSB in the same third sample
  of the row, and the line then took 17.3 ns to come within 1 % at tt (dacbias).

Scaling the third sample with the square root of the unit area, 0.5 LSB needs about 11 um2 a
unit, a third of the earlier gate, which brings back line capacitance that the present
follower current cannot settle in 10 ns.

Status
------

The row is met, but its margin is not shown. In the clean-clone CI run of the ``cal`` steering
the five fixed-seed samples give 0.15 to 0.25 LSB (third sample 0.23 LSB) with the cells and
deck unchanged, and the commit that read 0.74 LSB gives the same 0.15 to 0.25 LSB in a run now
(``signoff sim signoff/rx.toml thdac --corner tt`` on a worktree of 907c68b). The seeds draw
other mismatch than they did, for a reason not traced. The units are still 2.2/2.2 um,
and the earlier draws showed that 0.74 LSB is within their spread, so five samples that pass
here do not show the margin of the row.
