Front-end operating point with the reworked slicer DACs
=======================================================

What failed
-----------

With the reworked slicer DACs (smaller cascoded units, the ``trimdac`` cell and the follower
on ``vbdac``), the operating point of ``ctle`` at tt no longer converges. The temperature
limiting function receives NaN, and dynamic gmin stepping, true gmin stepping, source
stepping and the transient operating point all fail (``ctle``, schematic, tt). ``rl`` at tt
still finds trim code 5 at 100.87 ohm in its transient, and then fails the same way in the
operating point of its first AC run. With the guesses of ``benches/include/guesses.spice``
taken again from the reworked circuit, both benches run at ff_cold, but at ss_hot and ss_cold
``ctle`` fails as at tt with or without them. Before the rework both benches ran at all four
corners with the same front end, includes and wire loads (see ``doc/frontend.rst``).

Cause
-----

Not found. Scratch copies of ``ctle`` at tt narrow it down:

- without the eight slicers, the operating point converges through dynamic gmin stepping in
  4.6 CPU-s;
- with the slicers and with ``vbdac`` and ``vbcas`` held by voltage sources (0.92 and 1.53 V)
  in place of ``dacbias``, the NaN comes and dynamic gmin stepping fails, as in the full deck
  (the run was stopped in true gmin stepping).

So the slicers' DAC path is involved, not ``dacbias``.

Attempts
--------

All on scratch copies of ``ctle`` at tt, schematic. Each failed with the NaN and then every
fallback method.

- Nodesets for ``bias`` and the new ``dacbias`` nodes, with the slicer bench's values.
- 75 nodesets from the settled state of a 20 ns power-up transient of the same deck (bias,
  dacbias, CTLE outputs, seven nodes a slicer), alone, with ``option noopiter``, and with the
  slicer clock nodes added.
- All 1111 node voltages of that settled state (``wrnodev``) as nodesets, and the 241 HBT
  temperature nodes alone.
- ``.options klu``: NaN, then a singular matrix at the collector of ctle1's XQn.
- ``.options rshunt=1e12``; ``gminsteps=0``; ``gminsteps=100`` with ``option noopiter``;
  ``gminsteps=0 srcsteps=200``.
- The operating point straight after the 20 ns power-up transient in the same run, with the
  supplies at their dc values: the transient operating point failed.

Status
------

The guesses now hold the reworked ``dacbias`` nodes, and ``ctle`` and ``rl`` run at ff_cold
(``ctle`` 0.98 and 8.16 dB, 0.77 mV; ``rl`` trim code 2, 99.5 ohm, -14.5 dB; schematic). At tt,
ss_hot and ss_cold they are reported from their runs before the rework, and they need a way to
an operating point with the reworked slicers before they can run there again.
