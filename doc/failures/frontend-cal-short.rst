Calibration switch that does not short the input
================================================

What failed
-----------

Offset calibration must null each slicer's offset with the input shorted, whatever the far end
sends. ``cal`` turns on one 10 um thick-oxide PMOS across the pads (``term``, ``xmcal``). At
10 MHz it takes the differential resistance at the pads from 117.2 to 102.5 ohm at trim 0, so
it is about 0.82 kohm across a 100 ohm line. At trim 5 and CTLE code 5, 94.2 to 94.3 % of the
data amplitude reaches the slicer inputs from 0.1 to 8 GHz with ``cal`` set (AC from 50 ohm
sources, a copy of the ``ctle`` deck with ``cal`` set, schematic, tt).

The ``cal_far_end`` case of the logic bench sends PRBS7 through offset calibration with that
share of the data at the slicers. On the characterised tt set the trims end 15 to 42 steps
from the offsets, the thresholds up to 21.4 mV from target (a2), and the checker counts 1065
bit errors in 4000 words of mission (logic bench on the model). With no input during
calibration the case trims within 1.11 steps and holds every threshold within 2.0 mV.

Cause
-----

The switch is far too weak to short a 100 ohm line, and a switch of a few ohms across the
pads would add hundreds of fF to each pad. The design relied on the far end being idle during
calibration, which nothing in the sequencer or the register map ensures. The logic bench's
model gave the slicers no input while ``cal`` was set, and no bench drove data into the pads
during calibration.

Attempts
--------

The repair tried steers CTLE1 instead of shorting the pads. With ``cal`` set, a second
transistor on each emitter node of CTLE1, its collector on the same output as the input
transistor, takes that side's tail from a base well above the pads, so the input pair is off
and both outputs carry their tail currents. Out of ``cal`` the bases sit near the emitters. All
figures are from the schematic.

- One Nx=1 transistor a side, bases at 0.78 vcc: 16.7 % of the data at 0.1 GHz and 13.1 % at
  8 GHz at ss_hot. The Nx=1 devices need 0.93 V of Vbe at 3 mA, so the input pair still
  conducted.
- One Nx=2 transistor a side, bases at 0.87 to 0.89 vcc from a switched rhigh divider: 0.14 %
  at 0.1 GHz rising to 4.9 % at 8 GHz at ss_cold, through the capacitance of the input pair.
- Two Nx=1 transistors on each emitter node, one to each output, so that what the pads couple
  into the emitters splits evenly: 2.4 % at ss_cold and 1.85 % at ff_cold at 8 GHz. The
  peaking moved by 0.12 dB at most and the noise by 0.01 mV (1.08 and 10.70 dB, 0.82 mV at
  ss_cold; 1.01 and 8.26 dB, 0.77 mV at ff_cold; 9.35 dB at code 7 at tt). The lane with this
  variant gave 0 symbol errors in 140 at tt and ss_hot, eye heights 74.6 and 77.2 mV.
  In the logic case, 2 % and 5 % of the data gave trims within 1.11 and 1.36 steps.

Every variant stopped in the Newton operating point of the ``ctle`` deck at one or more
corners, where today's circuit converges at all four by plain Newton iteration, with no gmin or
source stepping (``ctle``, schematic). Taking ``xmcal`` out alone made tt fail.
What each method did, on copies of the ``ctle`` deck:

- Options ``gmin``, ``rshunt``, ``reltol``, ``abstol``, ``vntol``, ``itl1`` and ``itl6``,
  ``pivrel`` and ``pivtol``, ``noopiter`` with more gmin steps, other gmin and source stepping
  counts, and KLU: each failed at tt.
- Sources on a copy of the centre-tap divider in place of the 1 uF coupling capacitors: the
  first operating point converged at tt, ss_cold and ff_cold, and not at ss_hot. Stepping the
  codes one at a time from code 7 converged at codes 7, 6 and 2 only at tt.
- ``optran 1 1 1`` in the control block (plain Newton first, which the default skips): it
  changed which corners converged, and none of the variants converged at all four.
- The transient operating point (10 ps steps, 20 ns, with the tap-copy sources) converges at
  every corner in about 30 s, but AC after it is wrong. ngspice falls back on it by default
  when the other methods fail, and one variant then printed 31.1 dB of peaking at code 0. A one-transistor stage with an rppd
  load gives a gain of 0.35 in phase where Newton gives 0.72 inverted, with and without
  self-heating, and 0.21 against 0.60 with an ideal load (ngspice 45).
- Nodesets of every node from the transient operating point of the same state: Newton
  converged in all four states (codes 0 and 7, ``cal`` clear and set) at ss_cold, and only at
  code 7 at tt.
- Without the eight slicers the deck converges at tt and ss_hot at once, and with the slicers
  and the slicer clock from ideal sources it fails, so the slicers are what the continuation
  cannot follow.
- Six circuit variants (divider levels, device sizes, the bases driven from the level shifter,
  one or two transistors an emitter node): each converged at some corners and not at others.

Repair
------

The two-transistor steering above is in ``ctle1``, and ``term`` has no calibration switch. With
``cal`` set a divider of ``rhigh`` resistors, switched by a thick-oxide PMOS, lifts the four
steering bases to 0.86 to 0.90 vcc, 0.41 to 0.54 V above the input pair's bases (``ctle``,
mean over the cal window at the four corners). Out of ``cal`` they
sit at 0.2 vcc, below the emitters. A 0.6 pF MIM capacitor holds the bases at 8 GHz.

Measuring without Newton's iteration
------------------------------------

The peaking, the share that passes with ``cal`` set and the return loss now come from
transients that start from zero supplies, so they need no operating point. What was found on
the way, on copies of the benches (schematic):

- The operating point of the AC runs holds the latches that hold (the bank B masters) at their
  balance point, where both outputs are equal. A transient from zero supplies leaves them
  latched. The CTLE nodes agree within 0.5 mV between the two states (tt).
- ngspice's AC runs give self-heating the wrong sign. One Nx=2 stage with 100 ohm of
  degeneration and an 85 ohm load has a gain of -4.85 dB at 1 kHz in AC and -3.65 dB from two
  points of a DC sweep, and a settled transient step agrees with the sweep. With ``selft=0``
  AC, sweep and step all give -4.26 dB. So the AC deck's gain at 10 MHz was 0.3 to 0.7 dB low,
  and its peaking that much high (tt: -3.36 dB against -2.68 dB at code 0, -11.90 dB against
  -11.60 dB at code 7, with self-heating held off -2.96 dB and -11.71 to -11.74 dB in both
  methods). The step in ``ctle`` settles for 50 ns because the self-heating moves the gain for
  tens of ns.
- The gain at 8 GHz from a transient agrees with AC: at tt on the circuit before the repair,
  -2.63 dB against -2.65 dB at code 7 and -2.36 dB against -2.37 dB at code 0 (a 45 ns
  transient with an 8 GHz sine, 2 ps steps, KLU).
- In a transient, the 1 uF port capacitors driven through 50 ohm from a common-mode source
  that follows the pads made the steps fall below a femtosecond from 9 to 14 ns at tt. A
  floating 100 ohm source on the pads does not.
- A second transient in one ngspice run stopped with "timestep too small" in clkbuf near
  17 ns, with and without a ``reset`` before it, so ``ctle.sh`` and ``rl.sh`` run each
  transient in its own run.
- With a 20 ps maximum step and KLU the low-frequency transient stopped at 140 ns at ss_hot;
  10 ps runs.
- Macros of ``define`` are not expanded inside ngspice's ``if`` blocks, and a name of the
  circuit can take the place of a macro's argument, so the benches write the sums out.
- The noise runs still need Newton's operating point. With the repair it failed at tt for most
  divider sizes until the eight slicers' latch nodes were given nodesets at their balance
  point (``ctle_noise.sp``). Then it converged at all four corners for the divider built,
  0.2 vcc out of ``cal``, and for one other size of the six tried (0.35 vcc), and ``optran`` is
  set so that a failure is reported and no transient operating point stands in. Any change to
  the deck's topology can move that again, so the bench fails when a noise run fails.

The characterisation's pulse decks started from a Newton operating point under KLU. With the
repair that converged at 13 of the 16 decks (codes 3 to 6 at four corners) and failed at
ss_hot at codes 3, 5 and 6, and no option, nodeset or transient operating point tried made it
converge at all sixteen (``doc/characterisation.rst``). The decks are now the ``pulse`` bench's,
which power up from zero supplies; where Newton converges the two starts agree within 0.8 % in
the main cursor and 0.004 in h1.

Status
------

Fixed. Measured on the repaired circuit (schematic, ``signoff sim`` at each corner):

- ``ctle``: cal share 2.12, 2.47, 2.33 and 1.84 % (tt, ss_hot, ss_cold, ff_cold), largest at 8 GHz.
  Peaking 0.34 / 9.05 dB (tt), -0.28 / 10.10 (ss_hot), 0.19 / 10.43 (ss_cold), 0.12 / 7.85
  (ff_cold); noise 0.83, 0.92, 0.82, 0.77 mV.
- ``rl``: -13.87, -12.99, -13.31, -14.73 dB at trim codes 5, 11, 9 and 2.
- ``lane`` (with the first divider below; out of ``cal`` the two dividers set the same base
  level): 0 symbol errors at all four corners, eyes 74.7, 77.2, 82.5 and 67.7 mV, energy
  7.38 pJ/bit at tt.
- ``logic`` with the 2.47 % share on the committed tt set: ``cal_far_end`` passes (trims within
  1.11 steps, thresholds within 1.98 mV, 0 errors), 1 failure in 12 cases (``dac_gain``).
- ``characterise`` at the four corners: main cursors within 0.6 % of the circuit before the
  repair at codes 4 to 6 at tt.
- The first divider (``rhigh`` 0.8 um in series with the PMOS, 0.79 vcc) let 56.8 % through
  at ss_hot from 0.1 GHz up: the steering bases' current dragged the bases down until the input
  pair conducted. The ``rppd`` series resistor gives 0.86 to 0.90 vcc and the shares above.
