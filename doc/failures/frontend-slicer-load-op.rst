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

Nodesets at the slow corners
----------------------------

Operating point alone, outside signoff, with the cells as signoff writes them:

- ``ctle`` at ss_hot without nodesets converged through dynamic gmin stepping in 37 s. Its
  solution gave ss_hot values for the small set that works at ff_cold (bias, dacbias, CTLE
  outputs and seven nodes a slicer, 59 nodes).
- ``fe`` at ss_hot with that set: NaN on the first Newton run, then converged through dynamic
  gmin stepping in 52 s.
- ``fe`` at ss_cold with the same ss_hot set: gmin and source stepping failed, and the
  transient operating point ended in NaN after 9 minutes.

ss_hot and ss_cold have the same vcc and vdd, and ngspice's ``.if`` cannot read the
temperature ("Undefined parameter [temper]"), so one deck cannot carry a set for each of
them. This was not kept.

Power-up instead of an operating point
--------------------------------------

``fe`` now starts as the lane does: vdd, then vcc, then the reference, in one transient with
``uic``, KLU and a 2 ps maximum step, so no operating point is needed at any corner. Three
things had to be arranged for it.

- The channel's 100 nF coupling capacitors would need microseconds to charge. The bench
  transmitters sit on a copy of the termination's centre tap, so the capacitors carry no
  charge. A first version took the copy through 1 kohm and 1 pF. The pads then held the tap
  through the 59 ohm legs at a delayed copy of itself, which acts as about 19 pF, so the tap
  was still low when the data began at 10 ns. At tt the CTLE1 tails fell to 12 mV Vce and the
  level mismatch ratio read 0.906. The copy is now taken directly, and the figures at tt
  agree with those of the former deck's operating point (for example CTLE currents 5.99 and
  9.98 mA, slicer tail Vce 1.13, 0.54 and 0.53 V).
- ``vbdac`` sets the slicer DAC currents, which flow out of the preamplifier emitters. They
  change the preamplifier currents and thresholds and so the slicer tail Vce and the
  preamplifier input capacitance on CTLE2. With data from 10 ns, ``vbdac`` averaged 0.42 V
  over the direct run at tt against 0.81 V settled. The data therefore starts at 30 ns, as in
  the lane, and ``vbdac`` then averages 0.804 V over the direct run (0.811 V at the end of
  the run).
- The two runs share the transient. The direct path and the line each join the coupling
  capacitors through a conductance that ramps between 100 S and 1 nS, and the line has its
  own transmitter, so its nodes are settled before it is switched in. With the switch and the
  code step from 7 to 6 both in 20 ps at 34.7 ns and the direct transmitter at its top level,
  the run stopped at 34.72 ns ("timestep too small" in a clkbuf device). With the direct
  transmitter back at zero first, a 100 ps pwl ramp and the code step 50 ps later, the run
  at ss_hot stopped the same way at 34.80 ns, the end of the ramp. The conductances now
  follow a tanh of time (20 ps), which sets no breakpoint, and the run goes through. The code
  steps at 34.85 ns, and the line run starts at 40.03 ns
  (``doc/failures/frontend-code-settling.rst``).

.options changes (KLU alone, gmin and source stepping, itl1 and itl6) were not tried, because
the power-up runs at every corner.

Status
------

``ctle`` carries the small nodeset (tt values, vcc-high dacbias nodes as ``{vcc}``) inside
``.if (vcc > 2.6)``, so it applies at ff_cold only. With it ``ctle`` converges at ff_cold on
the first Newton run. At tt and ss_hot the same guesses sent the first Newton run into gmin
and source stepping, which had not finished after 30 minutes, while without them ``ctle``
converges at tt, ss_hot and ss_cold. ``ctle`` meets its rows at all four corners
(``doc/frontend.rst``).

``fe`` and ``pulse`` use the power-up and carry no nodesets. ``fe`` runs through signoff at
all four corners, in 11 to 14 minutes a corner for 44.7 simulated ns on a loaded machine.
