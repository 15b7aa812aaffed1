Slicer bench on the lane's clock buffer
=======================================

What failed
-----------

The slicer bench was moved onto ``clkbuf`` with the first ``cmldiv`` on its divider outputs
and, at first, seven more real slicers on ``ckp``/``ckn`` at the lane's tt codes. At tt the
first operating point failed after dynamic gmin, true gmin, source stepping and the
transient operating point, with "The temperature limiting function received NaN" in the
log.

With ``.nodeset`` values on ``ckp``, ``ckn``, ``cdp`` and ``cdn`` the first operating point
converged, but the second one (input at ``vdc = 0.1``) failed the same way. We tried, on
that pair of operating points alone:

- gmin stepping first (``option noopiter``) and a plain Newton start, both with the clock
  nodesets: the second point failed either way;
- KLU: NaN on every node from the first point;
- ``option gminsteps=100``: the first point failed;
- nodesets on the internal nodes of ``bias``: the first point failed as well.

Cause
-----

The clock buffer and the divider bring HBTs with self-heating into the deck, and a Newton
step that puts a large power in one of them leaves its thermal node at NaN, after which no
continuation method recovers (``doc/failures/slicer-convergence.rst``). With eight slicers
the deck has about 400 HBTs and the continuation reaches such a step. The same deck with
only the slicer under test solved both points in under a minute.

Fix
---

- The other seven slicers are represented by their latch clock pairs only: a master pair on
  an 8-unit tail and a slave pair on a 10-unit tail for each, bank B's swapped, with
  ``selft=0``. ``clkbuf`` and ``cmldiv`` are the cells.
- The bench sets nodesets on the four clock nets, relative to ``vcc``.

Start-up at every corner
------------------------

With this fix the bench ran through at tt and ss_cold. At ss_hot the operating point of the
first headroom run (input common mode at vcc - 0.5 V, code +127) failed, and at ff_cold the
first operating point, after dynamic gmin, true gmin and source stepping, with the NaN first
in the log. A deck of the same circuit with a plain Newton start converged at ff_cold. We
tried, in this order:

- ``.options noopiter`` inside ``.if (vcc < 2.6)``: ngspice reads ``.options`` lines before
  it evaluates ``.if``, so gmin stepping still came first at ff_cold and the first operating
  point failed as before. A two-line deck confirmed that the option applies whatever the
  condition.
- ``.csparam vccdeck = {vcc}`` and ``option noopiter`` in the control section only while
  ``vccdeck`` is under 2.6 V: at ff_cold the first Newton run still reports the NaN, but
  dynamic gmin stepping then completes, and every later operating point converged.
- At ss_hot the headroom runs started from the operating point at the bench's own input
  common mode with the input at zero, and moved the common mode within the first 0.1 ns of
  the transient, as the lane brings its supplies up in one transient. Both runs completed at
  ss_hot and ff_cold, but at tt the operating point of the first one (code +127, input at
  zero, 254 mV from the threshold) failed the same way.
- Each headroom run now starts from the operating point of its code's fine threshold run
  (input on the threshold, common mode at the bench's own level), which every corner
  solves, and moves both the input and the common mode within the first 0.1 ns. Figures
  are taken from 0.2 ns on.

A copy of the bench that ran both ways of starting the code -127 run at ss_cold (schematic)
showed what the change does to the figures. The earlier largest Vce of 1.33 V was the master
clock pair's (and 1.31 V the slave clock pair's), 22 to 23 ps into the run, on the first clock
edge after a static operating point. Later in the same run those devices reached 1.18 and
1.17 V. Read from 0.2 ns on, the largest Vce is on the master data pair, 1.22 V from the old
start and 1.23 V from the new one, and the largest forward Vbc (input pair) is 0.684 V and
0.683 V.

KLU, ``gminsteps``, ``srcsteps``, ``itl1``/``itl6`` and nodesets taken from another corner
were not needed, so they were not tried on this deck. With these changes the bench runs
through at all four corners with no edit between runs (slicer, schematic, every corner).

Real slicers on clkbuf
----------------------

The seven clock-pair stand-ins were replaced by seven real slicers at code 0 (three on
bank A's CTLE2 outputs, four on bank B's with the clock pair swapped, 15 fF on each output,
15 fF of wire on each CTLE2 output in place of the preamplifier estimates). In a deck of the
operating points alone at tt:

- with ``option noopiter`` and the clock nodesets, as the bench starts at tt: dynamic gmin,
  true gmin and source stepping failed, and the transient operating point had not converged
  after 4 minutes;
- with nodesets on 401 nodes taken from the converged tt operating point of the bench with
  stand-ins (every top-level node, the nodes of ``bias``, ``dacbias``, ``clkbuf``, ``cmldiv``
  and ``ctle2``, and the slicer's own nodes copied to the seven others, only the preamplifier
  and DAC nodes for bank B): all four operating points (code 0, input at 0.1 V, codes +127 and
  -127) converged, each after dynamic gmin stepping failed and true gmin stepping completed,
  in about 8 minutes for the four;
- the same nodesets with a plain Newton start: the first three converged the same way, and
  the run was stopped during the fourth.

The nodesets hold only for the corner they come from, and a four-corner run of the whole
bench with the real slicers has not been made, so the stand-ins stay.
