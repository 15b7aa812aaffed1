Power-up: HBTs over 1.6 V while vcc ramps
=========================================

What failed
-----------

The ``powerup`` bench ramps vcc from 1 to 11 ns with the reference already on. During the ramp
several HBTs passed the 1.6 V Vce of npn13G2 for a few nanoseconds. The table gives the larger
figure of the two runs, with vdd at 0 V and at 1.14 V (powerup, schematic, 20 ns decks).

============================  =======  =======
Device                        ss_cold  ff_cold
============================  =======  =======
ctle1 XQp, XQn                2.07 V   1.95 V
pi_core XQhb                  1.88 V   1.71 V
pi_core XQgt, XQlt            1.78 V   1.70 V
pi_core XQm                   1.56 V   1.76 V
bias XQref                    1.69 V   1.68 V
bias XQpi                     1.57 V   1.84 V
bias XQbh                     1.38 V   1.73 V
clkbuf XQpt                   1.30 V   1.62 V
cmldiv XQsqn, XQsqp (div4)    1.21 V   1.61 V
============================  =======  =======

To find the instant of each peak, the powerup deck at ss_cold was run again with every node of
bias, term, ctle1, qbuf and pi_core saved and a 5 ps maximum step. Its peaks are within 13 mV
of the bench's.

==================  =======  =======  ======  ======  ======  ======  =======
Device (ss_cold)    Time     vcc (V)  Vc (V)  Vb (V)  Ve (V)  Ic      Ib
==================  =======  =======  ======  ======  ======  ======  =======
ctle1 XQp           10.1 ns  2.15     2.10    0.89    0.04    259 uA  1.2 uA
pi_core XQhb        9.4 ns   2.00     1.98    0.91    0.10    24 uA   0.95 uA
pi_core XQgt        12.1 ns  2.38     1.78    0.72    0.00    3 uA    9 uA
bias XQref          8.0 ns   1.67     1.71    0.79    0.01    7 uA    0.34 uA
==================  =======  =======  ======  ======  ======  ======  =======

XQgt's base current is mostly the charge of its junctions while vbpi rises.

Cause
-----

Each device had its collector near vcc while a node that sets its emitter was still low.

- ctle1: the input common mode is late. The centre tap is 0.69 vcc behind 1.34 kohm, with
  1.35 pF from ct to vss (1.8 ns). The pads also carry the channel's capacitance, which is
  charged through the transmitter's 50 ohm. At 10 ns the pads were at 0.88 V against the
  divider's 1.47 V. The tails on vbn were already on and saturated, so ep sat at 0.04 V.
- pi_core: node m is late. Until the replica loop takes over, the start-up follower XMk, a
  thick-oxide NMOS, held m about 1.1 V under rl at ss_cold, and the error amplifier slews XCc
  from its 100 uA tail. m was 0.91 V at vcc = 2.0 V and reached its final 1.84 V only at 14 ns.
  XQhb turned on with its collector at vcc and its emitter at 0.1 V, and the gain and limiter
  tails were off, with their collectors one small Vbe under vcc.
- bias XQref: vbn is held down. As vcc passes 1.5 to 1.8 V the latch tails saturate (see
  ``bias-supply-order.rst``), and vbn stayed at 0.79 V. XQref carried 7 uA of its 100 uA, and
  its collector sat at iref, which the reference pushes above vcc. XQdac, XQpi and XQm on the
  same vbn sat near vcc with almost no current in the same way.
- XQbh and XQhb sat at 1.55 and 1.58 V in operation at ff_cold (lane), so any state with less
  current than in operation took them over 1.6 V.

Fix
---

- term: ``xcct ct vcc cap_cmim w=30u l=30u`` (1.35 pF, formerly to vss). The tap follows vcc
  instead of trailing it. vcc is an ac ground as much as vss, so the tap keeps its filtering.
- pi_core: the start-up follower is an HBT, ``XQk``, with its base on rl. It holds m one Vbe
  under rl, about vcc - 0.84 V at ss_cold during the ramp, instead of 1.1 V under. At the
  target rl sits 0.2 to 0.6 V above m, so it is off in operation.
- pi_core: ``XRhbl`` (10 kohm) bleeds about 0.2 mA through XQhb's 1 kohm collector resistor,
  which takes 0.2 V off its Vce in every state.
- bias: a diode with 3 kohm in XQpi's collector, 2 kohm in XQdac's and a bleed of 12 kohm on
  the helper's collector; pi_core: a diode with 3 kohm in XQm's. The standby bias of
  ``bias-reference-off.rst`` brings vbn up while vcc ramps even before the reference loop does.
- pi_core's compensation capacitor XCc stays on vss (see Attempts).

Moving a capacitor's return leaves every operating point as it was. The interpolator rows
hold with the pi_core changes; their figures are in ``doc/clock.rst``.

After the fix, from the bench's 15 ns decks (powerup, schematic):

============================  =====================  =====================
Device                        ss_cold                ff_cold
============================  =====================  =====================
bias XQref                    1.689 V at 8.15 ns     1.681 V at 7.00 ns
pi_core XQlt                  1.654 V at 11.01 ns    1.606 V at 9.85 ns
pi_core XQgt                  1.638 V at 11.01 ns    under 1.6 V
every other HBT               under 1.6 V            under 1.6 V
largest with vdd at 1.14 V    1.689 V (XQref)        1.681 V (XQref)
beta helper peak              0.964 mA               1.085 mA
============================  =====================  =====================

The rows are from the run with vdd at 0 unless named. With vdd at 1.14 V the same devices
reach the same figures within 2 mV, except that at ff_cold XQlt stays under 1.6 V and clkbuf
XQpt reaches 1.603 V at 14.98 ns, with the clocks running. The decks took 699 and 735 CPU-s at
ss_cold (vdd at 0 and 1.14 V) and 720 and 804 CPU-s at ff_cold.

Attempts
--------

==========================================================  ==============================================
Attempt                                                     Outcome
==========================================================  ==============================================
XCc to vcc (``XCc m vcc``), with XCct to vcc, scratch        every HBT within 1.6 V up to 14 ns at ss_cold
copy of the powerup deck at ss_cold                          except XQref (1.69 V); XQhb 1.31 V, XQgt 1.20 V
XCc to vcc, supply rejection: a hand-run copy of the pi    the output swing rose 25.2, 24.4 and 28.1 %
deck at code 0 with a 50 mV step of every vcc, tt,           for about 1.5 ns and the crossing moved by
ss_cold, ff_cold (schematic)                                 1.05, 1.02 and 1.04 ps; with XCc to vss 4.6,
                                                             4.2 and 4.8 % and 0.63, 0.59 and 0.67 ps
XCc to vcc, 40 mVpp sine on vcc, tt, 100 MHz, 300 MHz,       swing 12.4, 29.3 and 15.8 % peak to peak and
1 GHz                                                        crossing 0.50, 1.16 and 0.89 ps peak to peak;
                                                             with XCc to vss 1.5, 4.0 and 3.8 % and 0.08,
                                                             0.18 and 0.62 ps. m moved 48 mV peak to peak
                                                             at 300 MHz, more than vcc itself, against
                                                             4 mV. Rejected: the swing moves well past
                                                             the 10 % of pi_swing.
a compensated divider on the centre tap (0.42 pF to vss,     ctle1 only to 1.57 V at ss_cold and ff_cold,
0.93 pF to vcc)                                              because the channel still holds the pads back
XQk and the bleeds, with XQref as before, ss_cold, vdd 0     XQref 1.689 V at 8.15 ns, XQlt 1.654 V, XQgt
(16 ns deck)                                                 1.638 V, XQdac 1.609 V at 8.45 ns; XQhb and
                                                             ctle1 under 1.6 V (709 CPU-s)
a diode alone in XQref's collector (no resistor)             XQref under 1.6 V, but the pi bench's operating
                                                             point at ss_hot failed at two codes and the
                                                             clock bench's at tt (``trouble with xb.xqrd``);
                                                             see below
the diode with 1 kohm in series                              ran the pi bench at ss_hot and the clock bench
                                                             at tt, but the pi bench's operating point at
                                                             tt failed at code 8; withdrawn, XQref keeps
                                                             its 3 kohm
a 125 ohm collector resistor on clkbuf's XQpt                the clock bench's first operating point at tt
                                                             failed with it and ran without it, all else
                                                             equal; withdrawn, and the clock bench also
                                                             reads XQpt's Vce from the node it moves
==========================================================  ==============================================

The diode at the top of XQref sits on the current-driven iref node, and the two benches'
operating points failed there. In a copy of the failing pi run at ss_hot the default solver,
guesses for iref, vbn and XQref's collector, a 3 kohm resistor in place of the diode and a
30 kohm resistor across the diode each ran. Both variants with a diode that were run through
the whole benches failed somewhere in the pi or clock bench, so the fix for XQref is left open
rather than carried by guesses in every bench that holds the bias.

Open
----

- bias XQref reaches 1.689 V at ss_cold and 1.681 V at ff_cold in the middle of the ramp,
  while saturated tails hold vbn down and the reference pushes iref up. A diode in its
  collector removes it but makes the benches' operating points fail (see Attempts).
- pi_core XQgt and XQlt pass 1.6 V for about a nanosecond at the end of the ramp (1.654 V at
  ss_cold, 1.606 V at ff_cold). The replica loop reaches its target 1 to 2 ns after vcc: XQk
  gives m no more than vcc less one Vbe, and the amplifier then slews m at about 0.23 V/ns. XCc
  to vcc removed them, at the cost above. More slew in the amplifier has not been tried; it must
  be checked against the loop's phase margin and the pi rows.
- clkbuf XQpt reaches 1.603 V at ff_cold with vdd at 1.14 V once the clocks run, and 1.619 V
  with the reference off (``bias-reference-off.rst``). The collector resistor above is the fix that
  was tried; it belongs in clkbuf together with the clock bench's Vce readout.
- The ctle1 fix relies on the bench's transmitter, whose common mode follows the tap so that
  the coupling capacitors carry no charge. Behind real 100 nF coupling capacitors the pads
  start from whatever charge those capacitors hold, and reach the tap through the termination
  over about 0.3 ms. The pair can then sit in the traced state with vcc already up, so its Vce
  needs a bound that does not depend on the input common mode.
