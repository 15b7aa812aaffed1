Clock bench: start of the supply-step run
=========================================

What failed
    With the faster replica loop, the clock bench's loop error before the supply step read
    -3.2 % at ss_hot against a static error of -1.5 %, and the step's peak and settling time
    included a disturbance that was there before the step.

Cause
    The run held the clocks still at one polarity (sources at -0.25 V for ck0 and ck90, +0.25 V
    for ck180 and ck270) while the coupling caps started at the sources' mean. After the
    operating point every input moved by 0.25 V through the 50 ohm and 9.6 pF and came back over
    about 1 ns, a slow edge through qbuf and the core, and the loop follows it, by up to 14 mV at
    ss_hot. The first cut's figure was off as well (-2.04 % before the step at ff_cold against
    -0.04 % after power-up), by less at the other corners.

Fix
    The run holds the clocks at their mean, which matches the charge of the caps, so the error
    is flat until the step (checked in a hand-run copy of the run at ss_hot).
