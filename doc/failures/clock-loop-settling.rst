Clock bench: replica loop settling at ss_hot
============================================

What failed
    The clock bench stopped at ss_hot. Its settling measure of the replica loop found no
    crossing, and the settling figure rested on it.

Cause
    The measure took the last crossing of each edge of a 1 mV band around the final error. At
    ss_hot the 50 mV supply step pulls the error 10 mV below its final value, and it comes back
    without overshoot, so the upper edge of the band is never crossed.

Fix
    The band is taken on the magnitude of the deviation from the final error, so one measure
    finds the last time it leaves the band on either side.
