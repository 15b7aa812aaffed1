Front-end operating point with the slicer load
==============================================

What failed
-----------

With the eight slicers, ``dacbias`` and ``clkbuf`` on CTLE2 in place of the preamplifier
stand-ins, ``fe`` found no operating point at ss_cold, ss_hot and ff_cold. The log showed "The temperature
limiting function received NaN" first, and then gmin stepping, source stepping and the
transient operating point all gave up. At tt every operating point of ``ctle`` fell through
dynamic and true gmin stepping to source stepping, about 40 s each, so the bench took
7.5 minutes against 4 s with the stand-ins.

Cause
-----

The bias block still runs its HBTs with self-heating. A Newton start from zero puts a large
power step into them, and their temperature node takes a NaN that no continuation method
recovers from (as in ``doc/failures/slicer-convergence.rst``). The stand-in load had no
``dacbias`` and far fewer devices, and it converged from zero at every corner.

Attempts
--------

Operating point alone, ``ctle`` deck at tt, in ngspice outside signoff:

- nodesets on the outputs of every holding latch, default method: NaN after 9 minutes;
- the same with ``.options gminsteps=0``: NaN after 7.6 minutes;
- ``.options gminsteps=0`` alone: converged in 9 s through source stepping, but the holding
  bank B latches settled on their balanced point (``b1p`` equal to ``b1n``), which is no
  state the circuit can hold, so this was not kept.

In ``fe`` through signoff:

- ``.nodeset v(iref)=1.7 v(vbn)=0.93``, as in the ``slicer`` and ``dacbias`` benches: the
  NaN came on the first Newton step at ss_hot and ff_cold all the same, and every method
  after it failed;
- the same nodeset with ``.options noopiter``: the operating point went straight to
  dynamic gmin stepping, which completed at ss_cold. At ss_hot and ff_cold (``fe``) and at
  ff_cold (``ctle``) the NaN came during dynamic gmin stepping instead, and gmin stepping,
  source stepping and the transient operating point failed with "trouble with
  xbias.xqref".

KLU, nodesets and stepping
--------------------------

Operating point alone, ``ctle`` deck at ff_cold, in ngspice outside signoff:

- ``.options klu``: singular matrix at a clkbuf follower collector, then NaN, and every
  method failed ("timestep too small" in the transient operating point) within 20 s;
- KLU with ``.nodeset v(iref)=1.7 v(vbn)=0.93``: the same within 18 s;
- nodesets for every bias and dacbias node from a converged ff_cold operating point of
  ``bias`` and ``dacbias`` alone: NaN on the first step, gmin and source stepping failed, the
  transient operating point converged after 90 s;
- every node of the converged tt operating point of the same deck (725 nodesets, the HBT
  temperature nodes included): converged in 5 s on the first Newton run, and the same
  without the temperature nodes;
- subsets of that tt set: bias and dacbias nodes alone, top-level nodes alone, temperature
  and top-level nodes, everything but the slicers, the slicers alone and everything but the
  slicer DAC nodes all failed on the first Newton run;
- bias, dacbias and top-level CTLE nodes with seven nodes a slicer (preamplifier emitters and
  tail, cascode sources, both DAC sums) converged on the first Newton run; without the bias
  and dacbias internal nodes it failed;
- ``.options gminsteps=0``, and ``.options noopiter gminsteps=0``: source stepping failed,
  and the transient operating point was still running after more than two minutes, when it
  was stopped;
- ``bias`` copied with the reference HBT collector back on ``iref`` (no 3 kohm resistor),
  no nodesets: Newton, gmin and source stepping failed as with the resistor, so the resistor
  is not the cause. The transient operating point was stopped after about three minutes;
- the ff models at 27 C (``option temp=27`` before ``op``): failed as at -20 C.

Status
------

``ctle`` and ``fe`` carry the small nodeset (tt values, vcc-high dacbias nodes as ``{vcc}``)
inside ``.if (vcc > 2.6)``, so it applies at ff_cold only. With it ``ctle`` converges at ff_cold
on the first Newton run. At tt and ss_hot the same guesses sent the first Newton run into gmin
and source stepping, which had not finished after 30 minutes (``ctle``, tt and ss_hot), while
without them ``ctle`` converges at tt, ss_hot and ss_cold. ``ctle`` now meets its rows at all
four corners (``doc/frontend.rst``), and ``fe`` runs at tt, ss_cold and ff_cold. ``fe`` still
finds no operating point at ss_hot (``fe_slicer_load`` in ``signoff/pending``).
