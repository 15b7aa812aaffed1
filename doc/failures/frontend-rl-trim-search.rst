Trim search with the slicer load
===============================

What failed
-----------

``rl`` used to find the trim code from 16 codes with two operating points each, after a
first one, and took two more for the AC runs. With the load of ``ctle`` (eight slicers,
``dacbias``, ``clkbuf``, the ff_cold guesses) in place of the preamplifier stand-ins, an
operating point from zero falls through gmin or source stepping at every corner but ff_cold.
That costs about 30 s at tt, so the 35 operating points would take about 20 minutes a
corner, and some of them failed at ss_cold. Each search below was run with that load,
through signoff or on the deck signoff wrote.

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
  from it by B sources. At ff_cold the first point of the sweep failed after 9.8 minutes,
  while ``op`` on the same deck converged in 5 s.
- One transient counting through the codes from the operating point at code 0, 10 ns a code.
  It matched ``op`` with the stand-ins to 0.04 ohm at tt and ff_cold, but its own operating
  point failed at ss_cold, and at tt it stopped where two code bits and the test current
  changed together (``vdd#branch``).
- Operating points at codes 0 and 15 and then by halving the interval. At ss_cold the first
  one failed gmin and source stepping.
- The counting transient after a power-up from zero supplies with ``uic``, as in the lane,
  which needs no operating point. At ss_cold every code after 0 read low, by 0.25 ohm at
  code 1 up to 1.78 ohm at code 15, and the search took code 8 where ``op`` gives code 9.

The error of the last attempt came from the scratch deck, not from the method. Its end
still carried the tt lines ``.param vdd=1.2`` and ``.param vcc=2.5``, and ngspice takes the
last ``.param`` of a name, so the ss_cold models ran with vcc at 2.5 V instead of 2.375 V. The centre tap and the pads
sit at 0.69 vcc, which gave each trim PMOS more gate drive. The extra conductance was
16 uS for each LSB of the code, about 7 % of a leg, so it grew with the code and not with
time. The same deck with the ss_cold parameters read every code within 0.02 ohm of ``op``
but code 8 (0.63 ohm high).

Code 8 is the step where the MSB leg turns on. Its level shifter pulls the 18 um gate down
through a thick-oxide NMOS driven from vdd while its own latch still holds the gate up, and
the centre tap then settles from the charge. With the termination alone, the DC resistance
after that step was still 1.9 ohm high 4 ns after it at ss_cold, 0.15 ohm after 5 ns, and
0.02 ohm after 10 ns. At ss_hot the figures were about the same, and at tt and ff_cold the
step settled 2 ns sooner. The reading that was 0.63 ohm off came 4.1 ns after the step.

Fix
---

``rl`` powers up from zero supplies in one transient with ``uic``, as the lane does, and
counts through the codes behind it. Each code holds for 16 ns. The bits change one at a
time 0.2 to 0.8 ns into the window, and the +/-1 mA test current reverses 11 ns into it, so
the first reading comes 9.7 ns after the last bit. The sign of the current alternates from
code to code, so it changes only once a window. The bits and the current follow a tanh of
time, which sets no breakpoint. The port capacitors are set to 1e-18 F for the transient.
A first try with the current reversing 6 ns into a 10 ns window and a 50 ps tanh read
every code 1.3 to 1.7 ohm low, because the reading 0.1 ns before the reversal caught the current
at 96 %. The reading now comes 0.5 ns before it.

The AC runs then take their own operating point at the code found, with the dc values of the
supplies and the search sources off. ``op`` after the transient does not start from the
transient's last solution. At ss_cold it went through dynamic gmin stepping in 20 s, the same
as from zero, and at tt it fell through to source stepping and converged.

At ff_cold that operating point needs the guesses of ``ctle``. With ``uic`` ngspice takes
nodesets as the initial state of the transient, and the guesses with the supplies at 0
stopped its first time point ("timestep too small", ``xbias.xqref``). At ff_cold the deck
therefore holds the supplies at their dc values and starts the search from the operating
point, which converges there with the guesses. ``.csparam`` passes the corner to the
control section, so no run is edited.

Status
------

``rl`` runs with the slicer load through signoff at all four corners, in 6 to 8.5 minutes
a corner for 276 simulated ns and two AC runs. Every code agrees with ``op`` on the
stand-in deck to 0.014 ohm or better, the largest error being at code 8 at every corner.
The maximum step is 20 ps. With 10 ps, a copy of the tt deck cut at 100 ns gave the same
resistance for codes 0 to 4 to six digits. The figures are from the schematic, each from
``rl`` at the corner of its row.

=========  ====  ==============  ==========  =========================
Corner     Code  rdiff (ohm)     Sdd11 (dB)  Stand-in deck, ``op``
=========  ====  ==============  ==========  =========================
tt         5     100.869         -13.66      5, 100.868 ohm, -13.66 dB
ss_hot     11    100.273         -12.79      11, 100.272 ohm, -12.79 dB
ss_cold    9     100.005         -13.11      9, 100.003 ohm, -13.11 dB
ff_cold    2     99.453          -14.51      2, 99.453 ohm, -14.51 dB
=========  ====  ==============  ==========  =========================

The pad figures do not move with the load, so the stand-ins had given the right trim.
