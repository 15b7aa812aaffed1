Lane start-up in ngspice
========================

What failed
-----------

The whole transistor lane has not yet been simulated past its start-up, so ``lane`` prints no
symbol errors, eye or energy. Every attempt below ran at tt on the schematic. The first two
rows and all power-up runs were made after the fix in ``lane-nested-supply-nodes.rst``.

==========================================================  ===================================================
Attempt                                                      Outcome
==========================================================  ===================================================
operating point, kit models, interpolator guesses            Newton, gmin and source stepping run past 20 min
(``.nodeset`` from ``benches/clock.sp`` as it then was)      CPU without converging
the same without HBT self-heating, 100 Mohm at every node    gmin stepping runs past 20 min CPU
transient operating point (``optran``, 10 ps steps,          timestep too small in an 8-slicer deck; on the
supply ramp)                                                 nested lane, stopped after 10 min without result
power-up transient from zero (``uic``), supplies ramped      NaN at the first time point with an earlier pi_core,
together over 2 ns                                           and at 1.49 ns at the clock converter with the
                                                             present one
vdd ramped first, then vcc and the reference                 NaN at 3.46 ns, with vcc at 1.82 V, reported at
                                                             the clock converter's 8 uA bias HBT
the same with self-heating off in the converters             NaN at the same instant, at a dmx2 tail
the same with self-heating off in every HBT                  NaN at the same instant, at the bias reference
clock phases ac-coupled through 9.6 pF, as in the clock      NaN at the same instant, at the clock converter
bench, instead of fed at DC through 50 ohm
==========================================================  ===================================================

Every block converges in its own bench. The slicer bench needs guesses for the bias nodes and
the interpolator bench needs guesses for its core, and each of them is a top-level deck with one
block and its bias.

What is known of the cause
--------------------------

- A deck of the bias cells and eight slicers alone needs gmin stepping, and does not converge
  again when its own solution is given back as ``.nodeset``. A single slicer needs the
  transient operating point.
- Once a run turns NaN, every node of the lane is NaN at the next time point, so the log names
  the device whose update failed last, not the one that produced the NaN.
- Turning self-heating off moves the NaN from one device to another at the same instant, so the
  thermal node is not the only source.

Fix
---

The clock phases now reach qbuf through 9.6 pF, as qbuf's port is specified, although that did
not move the failure. Otherwise none yet. The lane bench keeps its two steps (a power-up run of
the receiver alone, whose end state starts the PRBS run), fails with the ngspice message when the power-up stops, and the
lane's rows stay in ``signoff/pending``. The next step is to find the device that first returns
NaN, by writing the node voltages at the last good time point and stepping a copy of that state
block by block.
