Lane start-up in ngspice
========================

What failed
-----------

The first lane bench powered the receiver up in one run (``.tran 10p 40n 0 50p uic``) and
handed its end state to a second run for the PRBS. It never got past the power-up. Every
attempt below ran at tt on the schematic. The first two rows and all power-up runs were made
after the fix in ``lane-nested-supply-nodes.rst``.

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
clock phases ac-coupled through 9.6 pF                       NaN at the same instant, at the clock converter
the start run with a 10 ps maximum step and KLU              the whole 40 ns ramp runs (6 ns in 67 CPU-s);
                                                             5 ps with the default solver runs too
the PRBS run started from the start run by ``.ic``           KLU refuses ``.ic`` without ``uic``; the default
                                                             solver's operating point with 4300 ``.ic`` lines
                                                             ran 7 CPU-min without result
==========================================================  ===================================================

Cause
-----

The failures were of the time step, not of the circuit. A 50 ps maximum step lets the solver
take steps across which the HBTs' self-heating update receives a NaN, and every node is NaN at
the next point, so the device that the log names is only the last one updated. With smaller
steps the same deck runs. The hand-over did not work for a second reason: ``wrnodev`` writes the
nodes of the netlist and none of the devices' internal nodes, so a ``uic`` start from it is not
the state that the first run ended in.

Method
------

The lane bench (``python/alster/lane.py``) now powers up and carries its data in one transient
from zero supplies, so no state is handed over.

- The supplies come up in the order of the bias note: vdd from 0 to 0.5 ns, vcc from 0.5 to
  1.5 ns, the reference current from 1.5 to 2 ns. Every node starts at 0 V with every source at
  0, so ``uic`` starts from the true state.
- KLU with a 2 ps maximum step (the step study below).
- Every large capacitor behind a large resistor is kept from charging rather than waited for.
  A power-up run of bias, qbuf, the pads, the termination and CTLE1 alone at the same corner
  (20 ns, about 3 s) gives qbuf's centre tap and the termination's centre tap against time.
  Each clock source's mean level follows qbuf's tap, so the four 9.6 pF coupling caps carry no
  charge, and the transmitter's common mode follows the termination's tap, so the channel's
  100 nF coupling caps carry none. The clocks sit at their mean level and toggle from 6 ns,
  once the tap is up, because a clock that toggles on a low tap is rectified by qbuf's pairs.
- The tap itself settles with a time constant of about 2.2 ns (2 kohm and 0.94 pF). At tt it
  is 1.508 V at the 30 ns launch (1.425, 1.313 and 1.616 V at ss_hot, ss_cold and ff_cold).
- The first symbol leaves the transmitter at 30 ns, because the DAC gate line ``vbdac`` comes
  within 1 % of its value 27 to 33 ns after the reference (``doc/slicer.rst``). Symbols are
  compared from 1 ns after the first reaches the pads. The interpolator output is up at about
  7 ns. A launch at 8 ns ran at tt with every DAC still off (``vbdac`` 0.16 V), and all four
  slicers of each bank decided alike.
- The lane prints the tap at the launch, the interpolator and slicer clock swings in the
  250 ps before it, vbdac at the launch and each slicer's share of time spent high while data
  is compared. It fails when the slicer clock is under 0.15 V or when the slicers of a bank are
  not clearly ordered (a dead or wrongly signed threshold).

Step study
----------

Whole-lane trials at tt, schematic, each the same deck with only the maximum step changed
(KLU throughout):

.. list-table::
   :header-rows: 1

   * - maximum step
     - outcome
   * - 5 ps
     - stopped twice where the divider starts to toggle ("temperature limiting function
       received NaN", then "timestep too small" at the c2c converter of ck2), at 17.89 ns and at
       12.11 ns in two trials
   * - 2 ps
     - ran to the end; 22.6 simulated ns in 1179 CPU-s
   * - 1 ps
     - ran to the end; 22.6 simulated ns in 1766 CPU-s

Between 2 ps and 1 ps on the same deck the eye height at the slicer inputs moved from 63.63 to
63.84 mV (0.33 %), the eye width stayed at 0.391 UI, the outer level moved from 113.03 to
113.28 mV, and both runs listed the same symbol errors (these trials predate the fix of the
dmx1 bank phase, so they still had errors). The lane uses 2 ps. The default solver was not
tried on the whole lane at 2 ps; KLU is kept because it is the solver of the review's passing
ramp and because ``.ic`` is not used.

Notes
-----

- The dead-DAC check first asked the error slicer to be high clearly less often than t3 (by
  0.05 of the time). At ff_cold with the tt codes every threshold was live (shares 0.82, 0.63,
  0.17 and 0.12 for t1, t2, t3 and the error slicer of bank A) and the check still flagged the
  error slicers, because an error slicer near the outer level fires on a good part of the +3
  symbols. It now asks the error slicer to be high clearly less often than t2 (by 0.1), which a
  dead error DAC (on t2's share) or a wrongly signed one (above it) still fails; an error DAC that
  is live but far too weak is no longer caught by this check. Its tests hold both cases.

- The switch lines of the interpolator units (40 kohm and 150 fF) and its cascode mid level
  (3.5 kohm and 0.94 pF) had their capacitors to vss, so they lagged vcc by up to 6 ns after
  the ramp. Their capacitors now go to vcc, which is the same ground for the cascode bases, and
  the lines follow vcc as it ramps.
- A transistor lane costs about 60 CPU-s a simulated ns with every block active at a 2 ps
  maximum step, and the lane prints its cost as ``cpu_s_per_bit``.
