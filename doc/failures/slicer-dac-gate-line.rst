DAC gate line slow and soft
===========================

What failed
-----------

With the start-up of ``doc/failures/slicer-dacbias-startup.rst``, ``vbdac`` came within 1 %
27.0 to 32.9 ns after the reference (dacbias, schematic, four corners), so every bench that
powers up the slicers waited 30 ns before its first symbol. Once settled, the line was held
only through the 0.6 Mohm of XMdc. In a scratch deck of that design at tt (schematic), one
slicer's threshold code stepped from 64 to 127 raised ``vbdac`` by 4.1 mV and another
slicer's DAC current by 3.3 % at its peak, still 0.6 % high 0.9 us later.

Cause
-----

The DAC units were L = 4 um devices, chosen for output conductance, so eight slicers hung
about 140 pF of gate on ``vbdac``. The units are cascoded, so that length bought little. A
diode of 100 uA cannot settle 140 pF within 1 % in 10 ns, and a start-up that only pulls up
leaves any overshoot to the one device that holds the line.

Fix
---

The units are now 2.2/2.2 um (threshold) and 0.8/3.2 um (trim, in its own cell ``trimdac``),
about a sixth of the earlier gate. ``dacbias`` drives ``vbdac`` with a follower that stays on,
set by a replica loop around forty sense units, and ``vbcas`` with a pair and PMOS pull-up
that also stay on (``doc/slicer.rst``). In the dacbias bench (schematic) a slicer's threshold
current is within 1 % 8.1, 9.6, 10.8 and 9.8 ns after the reference at tt, ss_hot, ss_cold and
ff_cold. After another slicer's code step from 64 to 127 it moves by 3.6 to 4.8 % for about
0.15 ns and is back within 0.1 % after 7.3 to 8.9 ns. The 0.5 % peak aimed for is not met: the
step's charge reaches the other slicers through ``vbcas`` and ``vbdac`` faster than any
follower can answer.

These attempts did not work (dacbias bench, schematic, tt unless named):

- Units of 2.5/1.25 um, a tenth of the gate, settled in 10.1 ns at tt and 11.5 ns at ss_hot,
  but their DNL reached 0.55 LSB in five mismatch samples (thdac bench, scratch seeds) and
  their INL 0.95 LSB, so the units were made longer and wider.
- Units of 2.4/2.4 um with the replica follower at 80 uA rang: ``uref`` overshot by 15 % and
  the threshold current came within 1 % only after 14.1 ns. Units of 2.8/2.8 um took 17.3 ns.
- NMOS current mirrors as the followers' loads: the mirror's 232 um2 of gate on a 25 uA diode
  took about 20 ns to rise, and ``vbcas`` stayed at 0.15 V until then (32.4 ns).
- Short-channel diodes as the followers' loads: their current changes with the corner, and at
  ss_hot the line's approach slowed to 16.6 ns.
- A capacitor on ``fgate`` (0.3 to 1 pF, with or without 2 to 6 kohm in series) removed the
  replica's overshoot in a stand-alone deck of the loop at tt, but slowed ``fgate`` so much that
  the line took 12.7 to 17.8 ns. A capacitor from ``uref`` to the sense drain feeds current the
  wrong way and made the overshoot 100 %.
- A booster that charged ``fgate`` from a second PMOS copy until a comparator on ``uref``
  tripped turned off too late: the threshold current overshot by 122 % and needed 25 ns.
- A 1 or 3 kohm resistor in each slicer's gate line left the other slicer's peak at 1.8 % and
  slowed the start-up to 24.6 and 38 ns, because the step also reaches the others through
  ``vbcas`` and the follower gate.
- The ``vbcas`` capacitor sets where the last excursion of the threshold current falls: with
  0.5, 0.7, 0.95 and 1.4 pF the settling time at tt was 11.0, 8.1, 12.0 and 15.4 ns. 0.7 pF is
  used. The figure moves by a few nanoseconds with small changes, so the lane should keep a
  margin over it.
