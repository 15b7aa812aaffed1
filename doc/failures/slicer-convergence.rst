Slicer operating point at the cold corners
==========================================

What failed
-----------

With the bias block, ``dacbias`` and one slicer in a deck, the operating point failed
at ss_cold (and at times at ff_cold and tt) after gmin stepping, source stepping and
the transient operating point had all given up. The log showed "The temperature
limiting function received NaN" first.

Cause
-----

Three things added up. The first sign level shifter was a cross-coupled pair, which has
two stable states and none while Newton starts from zero volts. The DAC bit switches
were in the unit sources, so an off bit left a node held only by two off devices, with
picoampere conductance at -20 C. And the HBT self-heating node of the VBIC model takes a
NaN when an early Newton step puts a large power in a device, after which no
continuation method recovers.

Fix
---

- The level shifter is a pull-down against a weak always-on load followed by an
  inverter, so it has one operating point.
- The bit switches moved to the unit drains. An off unit pulls its own drain to ``vss``.
- A 2.5 uA keep-alive current under each cascode keeps the cascode sources defined at
  code 0.
- The slicer HBTs run with ``selft=0``. Each dissipates under 1 mW, and at the decision
  point both preamplifier devices carry equal current, so self-heating moves no
  threshold.
- The benches set ``.nodeset v(iref)=1.9 v(vbn)=0.95`` for the bias block, which still
  uses self-heating.

With these the operating point converges at all four corners.
