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

Status
------

Open. The circuit and ``term`` are as before the attempts. The repair needs an operating-point
method for the AC benches (``ctle``, and ``rl`` with its AC runs) that holds at every corner
with the slicer load; with it the two-transistor steering above can be put back and its share
measured in a transient with the far end sending. ``cal_far_end`` stays in the logic bench as a
listed miss.
