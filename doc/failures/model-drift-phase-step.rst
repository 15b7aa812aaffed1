Drift rate change stepping the phase
====================================

What failed
-----------

The logic bench's ``drift`` case counted 11 PRBS7 bit errors in mission while the lane's own
decisions had none, every time the case changed the drift rate of ``Conditions``.

Cause
-----

``Link`` took the drift as the rate times the absolute word count. A rate set at word 12,000
moved the sampling instant at once by 12,000 times the rate (3 UI at 2.5e-4 UI a word), and a
change from +rate to -rate stepped it by twice that. The words jumped by whole symbols, which
no receiver could follow, and the bench read it as errors of the logic.

Fix
---

``Link::set_conditions`` keeps the phase continuous when the rate changes, as it already did
for sinusoidal jitter. ``tests/model_test.cpp`` checks that the phase moves by one word's
drift, not by 200 words' worth, across a change of rate. The drift case now has no error.
