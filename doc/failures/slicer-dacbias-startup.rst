DAC bias lines slow to start
============================

What failed
-----------

In the first whole-lane start run at tt, ``vbdac`` was 54 mV at the end of the 40 ns run.
With every DAC unit off, all four slicers of a bank decided alike. In a power-up run of
``dacbias`` with the DAC load of eight slicers at tt (schematic, supplies up, reference
stepped), ``vbdac`` came within 1 % of its final value 745 ns after the step and ``vbcas``
after 238 ns. Presetting the lines with ``.ic`` stopped the first time point, because the
mirror's PMOS drains sat on the lines and conducted backwards into vcc while vcc was 0.

Cause
-----

The DAC units are long thick-oxide devices (L = 4 um, for matching), so the two lines carry
about 140 pF of gate. The mirror charged them with its own 100 uA and 25 uA only, and the
unit diode (0.8 mS at 100 uA) finished the last tens of millivolts with a time constant of
about 170 ns. ``vbcas`` also pulls ``vbdac`` through the units' gate-drain capacitance, so
``vbdac`` cannot settle before ``vbcas`` does.

Fix
---

The diode is now closed through a long device, so its drain leads the line while the diode
carries less than 100 uA. A wide NMOS follows that drain into ``vbdac`` and stops when the
diode carries its current. ``vbcas`` gets a PMOS pull-up from a comparator against the
replica, biased only while the ``vbdac`` start-up runs. Both lines now settle within 1 %
in 21 to 33 ns at the four corners (dacbias bench, schematic).

These attempts did not work:

- The follower without the clamp ``XMk`` wound its gate up and overshot. The clamp ratio
  trades speed against overshoot. In power-up runs at ss_hot, 1/60 of the follower left
  0.86 % overshoot, still over 0.1 % after 1.5 us because only XMdc can pull the line
  back, and 1/30 left none but needed 37 ns. 1/50 is used.
- Coarse and fine detectors that switched a large current on and off overshot by 10 to
  30 %, because the detectors released later than the line crossed its target.
- An NMOS follower on ``vbcas`` stopped 5 to 17 % short, because ``vbcas`` is only 0.72 V
  under vcc at ss_hot.
- An HBT follower needed a switched collector supply to stay within 1.6 V Vce when idle,
  and its final operating point failed to converge at tt.
- A PMOS switch driven through an inverter from ``idle`` closed the replica onto ``vbcas``
  faster at ss_hot (within 0.1 % after 0.1 us instead of 0.4 us), but the slicer bench's
  operating points then failed at tt and ss_cold ("Transient op failed, timestep too
  small"). Nodesets on ``ibdac``, ``vbdac``, ``vbcas`` and ``idle`` only moved the failure
  from code -127 to code 0, so the NMOS switch stayed.

- Wider followers (240 to 960 um) with the clamp at 1/100 to 1/400 brought ``vbdac`` within
  1 % in 12 to 14 ns at tt but overshot by 1.5 to 10.7 %, and ``vbcas`` then lost its
  start-up window before it settled (dacbias bench, tt). A PMOS follower from ``dsense`` to
  pull the overshoot back did not conduct: ``dsense`` does not fall a PMOS threshold under
  the line.
- A current comparator on the line (eight units against 16 uA) driving a 100 to 200 um PMOS
  charger through three inverters overshot by 20 to 34 %: at 0.15 V/ns its node needed about
  2 ns to swing, because the error current only grows as the line passes the comparator's
  point.
- Units of W/L = 4/2 um instead of 8/4 um (a quarter of the gate) brought ``vbdac`` within 1 %
  in 9 to 12 ns at tt with 1 to 2.8 % overshoot, but ``vbcas`` again ended outside its band.
  Shorter units also raise the output conductance that L = 4 um was chosen for, so this was
  not taken.

The aim of 3 ns was not reached. The follower's current falls with the error, so the last
percent is set by its transconductance at small current into 140 pF, sensed by a diode of
100 uA. This start-up has since been replaced by smaller DAC units and a follower that stays
on (``doc/failures/slicer-dac-gate-line.rst``).
