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

Open at ff_cold
---------------

With this fix the bench runs through at tt and ss_cold. At ss_hot the operating point of the
first headroom run fails, and at ff_cold the first operating point, after every
continuation method. A deck of the same circuit that solved only the
two first operating points converged at ff_cold when it started with a plain Newton step
rather than ``option noopiter``. The bench keeps ``noopiter``, because the plain start made
some codes fail before (``doc/failures/slicer-convergence.rst``), and nothing has yet been
found that serves all four corners.
