Front-end operating point with the reworked slicer DACs
=======================================================

What failed
-----------

With the reworked slicer DACs (smaller cascoded units, the ``trimdac`` cell and the follower
on ``vbdac``), the operating point of ``ctle`` at tt no longer converged. The temperature
limiting function received NaN, and dynamic gmin stepping, true gmin stepping, source
stepping and ngspice's transient operating point all failed (``ctle``, schematic, tt). ``rl``
at tt still found trim code 5 at 100.87 ohm in its transient, and then failed the same way in
the operating point of its first AC run. In CI the ``ctle`` decks at tt and ss_hot ran past
their 30 minutes in the transient operating point, and ``rl`` gave no value at tt, ss_hot
and ss_cold.

Cause
-----

Three things, found on scratch copies of ``ctle`` (schematic, tt):

- The NaN comes from the first Newton iteration, and it is there with or without the
  slicers. A deck of clkbuf's predriver alone (two Nx=1 HBTs, the Nx=8 m=2 tail on an
  ``rppd`` of m=16, the two load resistors, vbn and the inputs from sources) gives NaN in
  every node after one iteration. With the tail at m=1 and its resistor at m=8, or with
  ideal resistors in place of ``rppd``, it does not. So the first iteration from the
  junction start blows up in the kit's resistor model; gmin stepping normally recovers.
- With the eight slicers at threshold code 0, dynamic gmin stepping recovers (8 slicers:
  converges; lane codes: fails). With the sign bits at 0 and the magnitude bits at the lane's
  codes it fails; with the magnitude bits at 0 and the sign bits set it converges. So the
  DAC currents that the magnitude bits switch on are what the continuation cannot follow.
- ngspice's transient operating point (``optran 0 0 0 10p 25n 0``) reaches the right state
  at tt in 30 s (vbn, vbdac, CTLE outputs and every HBT current within 0.1 % of the Newton
  operating point of the same deck with one slicer), but every AC run after it is wrong.
  A one-HBT amplifier with ideal resistors shows it: Newton gives -4.9 dB at 10 MHz with the
  inverting phase, the transient operating point -49 dB; with ``selft=0`` it is the same.
  So an ``ac`` or ``noise`` run cannot follow ngspice's transient operating point here.

The guesses of ``benches/include/guesses.spice`` were taken from a 20 ns transient in which
the 1 uF port capacitors had not charged, so the pads sat near 0 V, CTLE1's tails saturated
(Vbc 0.9 V) and the beta helper carried 1.3 mA. They did not describe the operating point.

Attempts
--------

On scratch copies of ``ctle`` at tt, schematic, each with the lane's threshold codes:

- Nodesets for ``bias``, ``dacbias``, the CTLE outputs and seven nodes a slicer, from the
  state of the transient operating point with the port on a copy of the tap (101 nodes):
  failed.
- Every node voltage of that state as a nodeset (1117 nodes; the 4010 internal nodes of the
  kit's device models cannot take a nodeset): failed in 6.6 minutes.
- ``itl1=1000``; ``gminsteps=100 gminfactor=3``; ``srcsteps=100``; ``rshunt=1e10``; ``klu``;
  ``noopiter gminsteps=50``: each failed.
- The transient operating point with 10 ps, 20 ps and 50 ps steps, with and without a supply
  ramp: with 10 and 20 ps and no ramp it converged, and its AC runs were wrong (above).
- A second Newton operating point after the transient one: NaN again, then failed.

Fix
---

``ctle`` and ``rl`` set every slicer's threshold code to 0 through the ``thv`` net of
``benches/include/frontend.spice`` (``fe`` and ``pulse`` join it to vdd and keep the codes
of that include, the lane's earlier tt codes). A threshold moves the current between the two sides of a preamplifier and keeps
their sum, so the load on CTLE2 changes little: at ff_cold, where both settings converge,
``ctle`` gave 0.98 and 8.16 dB and 0.77 mV with the include's codes (and the guesses of that
time) and gives 0.98 and 8.17 dB and 0.77 mV at code 0 (``ctle``, ff_cold). The guesses are gone. With code 0 ``ctle`` converges at all four corners
from zero with no guesses.

Status
------

``rl`` at threshold code 0 finds its trim code at every corner, and its AC runs converge after
the trim search at ss_hot, ss_cold and ff_cold (-12.79, -13.11 and -14.51 dB). At tt their
operating point still fails after the transient, with ``reset`` before them, with a first
``op``, with option ``noopiter``, ``gmin=1e-11`` or ``rshunt=1e9``, and with the trim search
started from an operating point instead of from zero (whose own operating point then failed
at tt, and whose transient stopped at 0.2 ns at ss_hot). A scratch copy with the AC runs
before the transient at trim code 5, the slicer clock from fixed sources and ``noopiter``
converges and gives -13.66 dB. The tt row stays open in ``signoff/pending``.
