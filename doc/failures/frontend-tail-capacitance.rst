CTLE peaking at code 0 from the tail capacitance
================================================

What failed
-----------

The first cut put the whole 0.6 V drop of CTLE1 on a 200 ohm load, so the degeneration for
unity gain was about 200 ohm a side. With every cap-bank switch open, the two stages still
peaked 4.0 dB at 8 GHz at tt and more at ss_hot, against 2 dB or less at the lowest code.

Cause
-----

Each emitter carries the collector capacitance of its split tail (three ``Nx=10`` devices,
about 40 fF). With ideal current sources in place of the tails, CTLE1 peaked 0.15 dB
instead of 2.8 dB. The zero of the degeneration with this capacitance does not move when
the current is scaled, because the tails follow the current density of the bias unit.

Fix
---

A resistor common to both CTLE1 loads takes half of the drop, so the differential load and
the degeneration are halved for the same gain and the parasitic zero moves up by two. The
cap bank and its switches were sized after that, and the lowest code now peaks 0.4 to
0.6 dB over the corners.
