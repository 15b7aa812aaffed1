Slicer memory of the previous decision
======================================

What failed
-----------

The first complete slicer flipped at +4.2 mV on a slow rising ramp and at -4.2 mV on
the falling ramp at code 0, tt: 8.5 mV of hysteresis. At +-2 mV toggling input it
kept its previous decision.

Cause
-----

Two Miller kicks and slow tracking. When the master turns to track, its data pair
collectors swing by the full latch swing and couple through Cbc into the preamplifier
outputs, which settle with a 15 ps time constant. When the slave turns to track, its
outputs move towards the new decision and couple back through the slave data pair Cbc
into the master outputs, just as the master starts to regenerate, and always against
the new decision. The master with a 466 ohm load then still held 2.5 mV of its old state
at the sampling edge.

Fix
---

- A neutralizing HBT (emitter tied to base, so it only contributes its Cbc) from each
  preamplifier output to the master output of the same side, and from each master
  output to the slave output of the same side, so the kicks become common mode.
- The master load dropped to 267 ohm (0.16 V swing at 0.6 mA), so it tracks with a 7 ps
  time constant. The slave still restores the full level-A swing.

The hysteresis on the same ramp is now 0.42 mV, within the 0.25 mV step of the ramp.
