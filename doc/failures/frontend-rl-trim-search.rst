Trim search with the slicer load
===============================

What failed
-----------

``rl`` finds the trim code from 16 codes with two operating points each, after a first one,
and takes two more for the AC runs. With the load of ``ctle`` (eight slicers, ``dacbias``, ``clkbuf``, the
ff_cold guesses) in place of the preamplifier stand-ins, an operating point from zero falls
through gmin or source stepping at every corner but ff_cold. That costs about 30 s at tt, so
the 35 operating points of the bench would take about 20 minutes a corner. Each search
below was run with that load, through signoff or on the deck signoff wrote.

Cause
-----

The first Newton step from zero puts a NaN into the self-heating of the bias HBTs
(``xbias.xqref``), as in ``doc/failures/frontend-slicer-load-op.rst``. Whether the fallback
methods then recover depends on the analysis and on small changes of the sources. With the
same deck, ``op`` converged where the first point of a DC sweep and the operating point of
a transient did not.

Attempts
--------

- One DC sweep of the test current nested in a swept code source, the gate levels decoded
  from it by B sources. At ff_cold the first point of the sweep failed after 9.8 minutes
  (gmin stepping, source stepping and the transient operating point), while ``op`` on the
  same deck converged in 5 s. An ``op`` ahead of the sweep and ``.options itl2=200`` changed
  nothing.
- One transient counting through the codes from the operating point at code 0, 10 ns a code
  with -1 mA then +1 mA, the port capacitors altered to 1e-18 F for it. At ff_cold with a
  100 ps maximum step it matched the DC resistance of every code from ``op`` with the
  stand-ins to 6 mohm, in 85 s. At tt it stopped at 6.0 ns with a 100 ps maximum step
  ("timestep too small" at ``xbias.xqref``) and ran with 20 ps. It then stopped at 140 ns,
  where two code bits and the test current changed together (``vdd#branch``). With the bits
  0.2 ns apart and after the current it ran in 7.0 minutes and matched the stand-in figures
  to 0.04 ohm.
- The same transient at ss_cold: its own operating point failed, with the default solver,
  with ``.options noopiter`` and with ``.options klu``. ``op`` on the same deck (code 0, no
  test current) converged in 20 s through dynamic gmin stepping.
- Operating points at codes 0 and 15 and then by halving the interval (six codes, twelve
  operating points). At ff_cold it returned the code and figures of the full search with the
  stand-ins in 28 s. At ss_cold the first operating point (code 0, +1 mA) failed gmin and
  source stepping and had not finished its transient operating point after 6.5 minutes, when
  it was stopped.
- A power-up from zero supplies with ``uic``, as in the lane (vdd, then vcc and the clkbuf
  inputs, then the reference, default solver), needs no operating point. At ss_cold it came
  up in 20 ns with a 10 ps maximum step (59 s), and with 20 ps the power-up and the counting
  transient behind it ran through in 6 minutes. Code 0 matched the DC resistance from ``op``
  with the stand-ins to 1 mohm, but every later code read low by an amount that grew with
  time, from 0.25 ohm at code 1 to 1.78 ohm at code 15, so the search took code 8 where
  ``op`` with the stand-ins gives code 9. With the code held at 0 after the same power-up, every window from 20
  to 110 ns read 127.208 ohm, so the error comes with the code changes and not from an
  unsettled start. It has not been traced yet. That run stopped at 120 ns, on a falling edge
  of the test current alone, with "timestep too small" at ``vdd#branch``, so the 0.2 ns
  spacing of the bits is not a proven cure for the stop at tt either.

Status
------

``rl`` keeps the stand-in load until a search runs through signoff at all four corners and
agrees with ``op``. The counting transient is the candidate. Before it can serve, the error
that grows with the code changes at ss_cold and the stops at edges of the test current
must be understood. From an operating point it agrees with ``op``, but that operating point
fails at ss_cold. Where the load was simulated, the pad figures did not move. At tt the
counting transient gave code 5, 100.87 ohm and -13.66 dB, and at ff_cold code 2, 99.45 ohm
and -14.51 dB, the same as with the stand-ins.
