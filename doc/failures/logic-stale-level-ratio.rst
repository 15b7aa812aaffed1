Level ratio taken against the start phase's level
=================================================

What failed
-----------

In the logic bench's ``start_codes`` case (``benches/logic/harness.cpp``, rx_logic in Verilator
on the analytic parameters ``tests/cases/model``), four of the 64 start codes (28, 54, 57 and
59) reached MISSION with a1 at -126 to -138 mV against a target of about -85 mV, and the PRBS7
checker out of sync.

Cause
-----

From a start near the eye's edge the error levels were tracked before lock at about 86 mV
instead of 128 mV. With the error slicer that low every +3 symbol read high, the votes carried
only the data pattern, and the lock detector saw the code stay within its span and declared
lock at once, near the start code. LEVEL_MEASURE then began while bank A's error level was
still the one from before lock. It is frozen while its bank is measured, so a1's stored ratio
was divided by 86 mV. Later, in mission, the error level rose to the true level and a1 followed
it through the wrong ratio. During bank B's measurement the CDR ran on bank A's votes alone,
with that low error slicer, and walked by half a UI.

Fix
---

``thr_cal`` now starts LEVEL_MEASURE with a re-track phase of ``WORDS[15:0]`` words, in which
both error levels track and both banks drive the CDR, before bank A is measured. The CDR
leaves a false lock during it as soon as the levels give the votes their sign. All 64 start
codes now reach MISSION with every threshold within 10 mV and no error in 1000 words (logic
bench on the model). The step takes 2048 words longer at the reset values. The lock detector
is unchanged, so it can still declare a lock that the re-track then corrects.
