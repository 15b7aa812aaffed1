Reference off with vcc up
=========================

What failed
-----------

The power-up order brings the reference after vcc, so the lane can sit with vdd and vcc up and
no reference for as long as the reference is late. The ``refoff`` case of the ``powerup`` bench
holds that state: vcc ramps from 1 to 11 ns with vdd up and the reference source at 0 (with the
bench's 10 Mohm across it), and the largest Vce of every HBT counts from 11 ns. In the first
runs, 20 ns long, the bias line ``vbn`` rose only to 0.51 V (ff_cold) and 0.33 V (ss_cold) and
was still rising at the end.

==============================  ========  ========
Largest Vce from 11 ns          ss_cold   ff_cold
==============================  ========  ========
bias XQpi                       2.38 V    2.63 V
pi_core XQm                     2.37 V    2.62 V
bias XQdac                      2.26 V    2.50 V
bias XQbh                       2.04 V    2.20 V
ctle1 XQp, XQn                  2.15 V    2.16 V
div4 XQsqp, XQsqn               1.72 V    2.01 V
slicer clock tails XQtp         1.71 V    1.99 V
HBTs over 1.6 V                 39        41
==============================  ========  ========

The figures are from the schematic (``powerup``, refoff case, 755 CPU-s at ff_cold and 733 at
ss_cold). Most of the 41 were still rising at 20 ns.

Cause
-----

With no reference every tail and sink carries almost nothing. A sink whose collector hangs from
vcc through resistors (XQpi, XQdac, XQm) sits at vcc. A follower sink or a latch tail sits one
Vbe of a nearly dry junction, about 0.6 V, under vcc.

A DC sweep of the reference current with bias and one cmldiv (div4's sizes) at ff_cold gives
the current each needs for 1.6 V. div4's Q follower sink reaches 1.60 V at 49 uA of reference
and 1.89 V at 1 uA. XQpi, behind its 8.6 kohm and the interpolator's 3 kohm, reaches 1.61 V at
85 uA. A small trickle cannot give that, so the bias needs a standby current of its own.

Fix
---

``bias`` has a standby bias. ``XRsb`` feeds a replica of the reference unit (``XQsr``) and a
level shift (``XQsl``), and the follower ``XQsf`` holds ``vbn`` at the standby level. With the
reference on, ``vbn`` sits above that level, so ``XQsf`` only shares the helper's load and moves
the tails by its base current. It shares the helper's 1 kohm collector resistor, which also
limits it when tails saturate during a ramp. The standby current is 75 % of the reference at
ff_cold, 63 % at tt, 52 % at ss_hot and 42 % at ss_cold (bias cell with 740 tail units on
``vbn``, operating points, schematic).

Two sinks have their Vce taken down by a diode-connected HBT in the collector, because a
diode drops most of a Vbe even at a small current. XQpi has one with 3 kohm in place of its
8.6 kohm, and pi_core's XQm has one with 3 kohm in place of ``XRmc``'s 8.6 kohm. XQdac has a
2 kohm collector resistor,
because its PMOS load leaves no room for a diode at ss_cold. The collectors of the beta helper
and of pi_core's bias line follower XQhb each have a bleed resistor to vss (12 and 10 kohm).
They carry about 0.2 mA through the 1 kohm collector resistors, which takes 0.2 V off both
followers while they carry little. pi_core's start-up follower is an HBT
(``powerup-vce.rst``).

After the fix, from 11 ns on in the bench's 15 ns refoff deck (powerup, schematic):

============================  =====================  =====================
Device                        ss_cold                ff_cold
============================  =====================  =====================
pi_core XQlt                  1.666 V at 11.24 ns    under 1.6 V
pi_core XQgt                  1.653 V at 11.23 ns    under 1.6 V
bias XQdac                    1.641 V at 11.00 ns    under 1.6 V
clkbuf XQpt                   under 1.6 V            1.619 V at 14.73 ns
every other HBT               under 1.6 V            under 1.6 V
vbn at 15 ns                  0.886 V                0.912 V
============================  =====================  =====================

The decks took 704 and 766 CPU-s. The first three are the end of the ramp: the replica loop and
the DAC bias reach their targets a nanosecond or two after vcc, as in the ramp with the
reference on. XQpt is the lasting state with the clocks running. It sits at 1.58 V in operation
at ff_cold and passes 1.6 V as soon as its current falls. A 125 ohm collector resistor on it
made the clock bench's operating point fail (``powerup-vce.rst``) and was withdrawn.

The bias bench's 1-unit tail current moved from 99.07, 98.68, 99.06 and 99.06 uA to 99.05,
98.68, 99.06 and 99.02 uA (bias, schematic, tt, ss_hot, ss_cold, ff_cold), by 0.04 % or less.
Its ibdac moved from 101.68 to 100.94 uA at tt, because XQdac's new resistor takes 0.2 V off its
Vce and with it part of its Early effect; the slicer DACs are calibrated against it.

Attempts
--------

The attempts below ran on the bias cell with 740 tail units on ``vbn`` (operating points,
schematic), except where the lane is named.

=================================================  ===================================================
Attempt                                            Outcome
=================================================  ===================================================
a current into ``vbn`` (20, 50, 100, 150, 200 uA)  with the reference off the tails carry 0.26, 0.20,
                                                   27, 100 and 140 % at ff_cold, and 0.07, 0.09, 22,
                                                   57 and 85 % at ss_cold; with the reference on,
                                                   150 uA and more turn the helper off at ff_cold
                                                   and the tails carry 125 and 195 %, so no trickle
                                                   gives ss_cold enough without taking over ff_cold
a start-up current into ``iref``                   not run: it adds to the reference one for one, so
                                                   0.5 % in operation is 0.5 % with the reference off
standby with ``XRsb`` at 40 um                     105 % at ff_cold; with the reference on the tails
                                                   carry 107 %, so the standby sets ``vbn``
standby with ``XRsb`` at 50 um                     88 % at ff_cold; left too close to the reference
standby at 60 um alone, lane, refoff               ff_cold 1.73 V (pi_core XQgt, XQlt at 11.0 ns), then
                                                   XQsf and XQbh 1.65 V, XQhb 1.64 V, clkbuf XQpt
                                                   1.62 V; ss_cold 1.82 V (XQhb), XQgt 1.80 V, XQlt
                                                   1.79 V, XQdac 1.75 V (powerup, 20 ns; 1274 and
                                                   1071 CPU-s)
with pi_core's start-up follower on an HBT and     ff_cold 1.62 V (clkbuf XQpt, clocks running) and
the two bleed resistors, lane, refoff              nothing else over 1.6 V (powerup, 16 ns, 775 CPU-s)
=================================================  ===================================================
