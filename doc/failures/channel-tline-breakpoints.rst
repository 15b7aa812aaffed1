Channel: T lines stall the transient at the default rel
=======================================================

With the T elements at their default breakpoint setting (rel=1), the 12 ns pulse
transient of the channel did not finish within 600 s. Shorter runs showed the cost
growing with time: 1.5 ns took 0.7 s (3254 points), 4 ns 6.4 s (25971 points) and
6 ns 17 s (65653 points).

Cause: each T element sets a breakpoint for every slope change that reaches one of its
ends and passes it on one delay later. The eleven T elements of the channel pass the
edges of every reflection to one another, so the breakpoints multiply with each round
trip.

Fix: ``rel=10`` on every T element. The 12 ns transient now takes 2.6 s with 12021
points, set by the 1 ps maximum step, and agrees with the FFT of SDD21 within 0.07 % of
the peak.
