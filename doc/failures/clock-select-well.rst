Select switch wells on vdd
==========================

What failed
-----------

pi_select passes vbn to its tail bases through thin-oxide PMOS (XMsp, XMcp) whose well was on
vdd. With vcc up and vdd down, the well diode clamped vbn to about 0.7 V, as ``doc/clock.rst``
recorded. The review of the first lane worked out that the beta helper then drove some 20 mA
into the n-wells (a latch-up trigger) at about 1.8 V Vce.

Cause
-----

A PMOS source driven from the vcc domain sat in a well tied to a supply that can be down.

Fix
---

Both PMOS sit in a well of their own on vbn, their source. The ``powerup`` bench holds vdd at
0 with vcc up and prints vbn and each block's vdd current. vbn settles at 1.00 V (ss_cold)
and 0.96 V (ff_cold), and from the end of the vcc ramp to the end of the run no block draws
more than 100 uA from vdd. Junctions to vss are not read on their own.
