Power-up: HBTs over 1.6 V Vce while vcc ramps
=============================================

What failed
-----------

The ``powerup`` bench ramps vcc from 1 to 11 ns with the reference already on. During the ramp
several HBTs passed the 1.6 V Vce of npn13G2 for a few nanoseconds. The table gives the larger
figure of the two runs, with vdd at 0 V and at 1.14 V (powerup, schematic).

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
  divider's 1.47 V. The tails on vbn were already on (vbn at 0.95 V) and saturated, so ep sat at
  0.04 V. The pair then carried 0.26 mA of its 3 mA and c1n stayed 50 mV under vcc.
- pi_core: node m is late. Until the replica loop takes over, the start-up follower XMk holds m
  about 1.1 V under rl at ss_cold, and the error amplifier slews XCc from its 100 uA tail. m was
  0.91 V at vcc = 2.0 V and reached its final 1.84 V only at 14 ns. vbpi stayed at 0.1 V until
  9.4 ns and reached 0.78 V only at 12 ns. XQhb turned on with its collector at vcc and its
  emitter at 0.1 V, and the gain and limiter tails were off, with their collectors one small Vbe
  under vcc.
- bias XQref: vbn is held down. As vcc passes 1.5 to 1.8 V the latch tails saturate (see
  ``bias-supply-order.rst``), and the helper XQbh saturates against its 1 kohm collector
  resistor (30 mV Vce, 0.81 mA). vbn stayed at 0.79 V, so XQref carried 7 uA of its 100 uA and
  its collector sat one Vbe of the helper above vbn, at iref, which the reference pushes above
  vcc.

At ff_cold the bias devices and XQm were not traced node by node. In the bench's own record
the helper switches off at 10 ns while vcc still ramps. vbn is then held near 0.99 V, iref
drops to 0.5 V as XQref saturates, and vbn sags to 0.91 V at 13 ns before the helper returns.

Fix
---

Both capacitors keep their value and their place in the circuit for signals, because vcc is an
AC ground as much as vss. Only their return moves to vcc, so the node follows the ramp of vcc
instead of trailing it.

- term: ``xcct ct vcc cap_cmim w=30u l=30u`` (1.35 pF, formerly to vss). Without the channel
  the tap now runs slightly ahead of 0.69 vcc (1.54 V at 9.8 ns, against 1.05 V before). In the
  bench, whose transmitter follows that tap, the pads were at 1.35 V at 10 ns instead of 0.88 V.
- pi_core: ``XCc m vcc cap_cmim w=13u l=13u`` (0.26 pF, formerly to vss). m now rises with vcc
  and overshoots to 2.10 V at 11 ns, so the tails carry about twice their current for about
  2 ns. The loop settles by 13 ns, about 1 ns earlier than before. XQhb's current peaks at
  1.0 mA instead of 0.47 mA.

A compensated divider (0.42 pF to vss, 0.93 pF to vcc) brought ctle1 only to 1.57 V at ss_cold
and ff_cold, because the channel's capacitance still holds the pads back.

The operating points at tt are unchanged: ct at 1.709 V, ep at 0.811 V and 41.5 mA from vcc in
the ctle deck, and m at 1.725 V, vbpi at 0.933 V and 7.80 mA in the pi deck.

========================================================  ========  ========  =======
Run (schematic)                                           Device    Before    After
========================================================  ========  ========  =======
front end cut from powerup, ss_cold                       XQp       2.06 V    1.37 V
front end cut from powerup, ff_cold                       XQp       1.95 V    1.42 V
interpolator cut from powerup, ss_cold                    XQhb      1.74 V    1.30 V
interpolator cut from powerup, ss_cold                    XQgt      1.71 V    1.20 V
powerup at ss_cold, vdd at 0 V, to 14 ns                  XQp       2.07 V    1.44 V
powerup at ss_cold, vdd at 0 V, to 14 ns                  XQhb      1.88 V    1.31 V
powerup at ss_cold, vdd at 0 V, to 14 ns                  XQgt      1.78 V    1.20 V
========================================================  ========  ========  =======

The front-end deck holds bias, pads, term, ctle1, ctle2, qbuf, the transmitter and the channel,
with the bench's ramp and a common mode that follows its own centre tap. The interpolator deck
holds bias, qbuf, pi_core, clkbuf and the clock sources. Its vbn rises earlier than the lane's,
so its peaks are lower than the bench's.

With both changes the powerup deck at ss_cold stopped at 11.75 ns with "timestep too small" in
qbuf's tail XQit under a 5 ps maximum step, and ran through with the bench's own 2 ps. In that
run every HBT stayed within 1.6 V up to 14 ns except XQref (1.69 V), and the largest of the
others was 1.58 V (bias XQdac).

Open
----

- XQref at ss_cold (1.70 V), and the bias devices, XQm, clkbuf's XQpt and div4's XQsqn and
  XQsqp at ff_cold, have no fix yet. The bias devices and XQm follow vbn, which the
  lane's saturated tails hold down, and which at ff_cold also rises above its value while the
  helper is off. XQpt and the div4 pair were not traced.
- The ctle1 fix relies on the bench's transmitter, whose common mode follows the tap so that
  the coupling capacitors carry no charge. Behind real 100 nF coupling capacitors the pads
  start from whatever charge those capacitors hold, and reach the tap through the termination
  over about 0.3 ms (200 nF in common mode behind 1.34 kohm). The pair can then sit in the
  traced state with vcc already up, so its Vce needs a bound that does not depend on the input
  common mode.
- vcc noise now reaches m through XCc and from there the interpolator tails. The supplies are
  ideal in every bench, so no row measures this.
