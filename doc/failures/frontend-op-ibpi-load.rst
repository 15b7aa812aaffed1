Front-end operating point with the interpolator sink's diode
============================================================

What failed
-----------

After the bias cell gained its standby bias and the diode ``XQpd`` in the collector of the
interpolator sink ``XQpi`` (``bias-reference-off.rst``), the ``ctle`` bench found no operating
point at tt. Dynamic and true gmin stepping and source stepping failed, and the transient
operating point ran until signoff stopped it after 30 minutes. ss_hot, ss_cold and ff_cold
still converged.

Cause
-----

The front-end include loaded ``ibpi``, the sink's output, with an ideal 2 kohm resistor to vcc,
which stood in for the interpolator. In hand-run copies of the tt deck:

- With the standby bias taken out, or ``XQpd`` replaced by a resistor, the operating point
  converged.
- A ``.nodeset`` on the diode's two nodes made a deck with the operating point alone
  converge, but not the whole deck. With an ``ac`` or ``noise`` command in the control block,
  the first ``op`` failed again.
- Options ``klu``, ``gmin=1e-10``, ``rshunt=1e10``, ``noopiter`` with 200 gmin steps, and
  ``itl1=1000 itl6=500`` all failed.

The stand-in was not the real load. The interpolator's input at ``ibpi`` is its reference
resistor ``XRref``, 3 kohm of rppd to vcc.

Fix
---

``ctle`` loads ``ibpi`` with the same rppd as ``XRref``, and the whole tt deck then converges
without a nodeset. ctle gives the same figures at every corner as
before the bias change: peaking 0.99, 1.18, 1.02 and 0.98 dB at code 0 and 9.25, 10.23, 10.58
and 8.17 dB at code 7, noise 0.83, 0.92, 0.83 and 0.77 mV (tt, ss_hot, ss_cold, ff_cold;
``ctle``, schematic).

The same rppd in the shared include made the characterisation's pulse decks fail their
operating point at ss_hot (codes 4 and 5, KLU), where the 2 kohm had converged at every corner
and code. A nodeset on the diode's nodes, the default solver, a nodeset on ``ibpi`` too, and
an ideal 3 kohm each failed at some code (hand-run copies of the decks at ss_hot and tt). So
the include leaves ``ibpi`` to the deck: ``ctle`` takes the rppd, and ``fe``, ``rl``, ``pulse``
and the characterisation keep the 2 kohm, with which each of them was run at every corner.
The operating points of these decks have little margin either way, and the cause in the
circuit (a diode on a node that only resistors feed) is not otherwise traced.
