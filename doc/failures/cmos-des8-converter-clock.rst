Power bench clocked by the converter
===================================

What failed
-----------

``benches/des8_energy.sp`` was given the lane's clock path in place of its ideal clock: the
ck2 stage of ``dmx2`` (driven by an ideal 2 GHz level-A clock), ``c2c`` on supplies of its
own, the lane's 45 fF load and the ``div8`` clock pin, with ``bias`` for ``vbn``. At tt no
operating point was found. Dynamic gmin, true gmin, source stepping and the transient
operating point all failed, with "The temperature limiting function received NaN" in the
log.

Cause
-----

The ideal-clock deck already needs source stepping, because gmin stepping fails on the
divider and the 1:8s with their clock at rest. Source stepping now fails too, once HBTs
with self-heating share the deck. Runs on parts of the deck (tt, operating point only):

===============================================================  ==========================
Deck                                                             Result
===============================================================  ==========================
``bias``, ck2 stage and ``c2c``                                  converges, no NaN
the same with ``div8`` and its start-state ``.ic``               fails
the same without the ``.ic``, or with ``.nodeset`` in its place  fails
the same with ``option rshunt=1e12``, ``noopiter`` or KLU        fails (KLU: NaN)
the same with nodesets on every ``div8`` node (count 5 levels)   converges
the whole deck with those nodesets                               fails
the whole deck with nodesets on ``bias``'s internal nodes too    no result in 5 minutes
the whole deck from zero ``vcc`` and reference (``uic``)         stops at the first step
                                                                 in ``bias`` (XQref)
===============================================================  ==========================

Fix
---

The bench now needs no operating point. It starts from zero supplies in one transient with
``uic``, as the lane does, with KLU and a 10 ps maximum step:

- vdd rises from 0 to 0.5 ns, vcc from 0.5 to 1.5 ns and the reference current from 1.5 to
  2 ns. ``c2c`` has its own vdd and vcc sources on the same ramps, so the bench's vdd source
  feeds the 1:8s and ``div8`` alone.
- The level-A clock follows vcc and is held with ck low until 4.4 ns, when ``vbn`` is up.
- The 28 fF edge capacitors of ``c2c`` carry the 1 ns vcc ramp onto the pair gates (1.49 V
  at 2 ns at ss_hot), and the gates then settle through the divider for tens of ns. Two
  switches hold each gate at 0.571 of its follower output, the divider's DC ratio, until
  4 ns.
- The ``.ic`` preset of the counter means nothing at zero supplies. Switches drive the
  storage nodes of the three counter stages and of the retiming flip-flop to count 5,
  scaled to vdd, whenever ck is low, and open for good at 6.75 ns. That is the tt rising
  edge of the fifth ck pulse, 250 ps from either falling edge, so counting starts on that
  edge at every corner. The data streams are the ideal-clock bench's shifted by 6 ns, so
  the power window covers the same bits.

Trials, all from zero supplies with KLU and a 10 ps maximum step (the scratch decks hold two
1:8s in place of eighteen):

.. list-table::
   :header-rows: 1

   * - Trial
     - Outcome
   * - scratch, tt, counter held until the clock starts at 4.4 ns
     - runs (28 CPU-s for 8 ns); the first ck pulse after the hold is a runt (0.19 V) and the
       next ones are up to 100 ps off their places for 3 ns; the retiming flip-flop, left
       free, gave a stray strobe
   * - scratch, tt, counter and retiming flip-flop held while ck is low until 5.89 ns
     - counts from the intended edge, but 5.89 ns was only 50 ps after a rising edge, so the
       release moved to 6.75 ns
   * - whole deck, tt
     - runs in 12 minutes, power_mw 12.78 mW
   * - whole deck, ss_hot
     - t2 not found; in the scratch deck ck stayed high from 4.5 to 10.5 ns, with the pair
       gates 0.2 V above their level from the vcc ramp
   * - whole deck, ss_cold
     - runs, but two word periods measure 7.76 ns, from the same start
   * - scratch, ss_hot and ss_cold, converter gates held until 4 ns
     - ck follows the clock from its third pulse, ahead of the counted fifth
   * - whole deck with the gate switches, four corners
     - runs in 9 to 12 minutes a corner; power_mw 12.78, 11.09, 11.10 and 14.53 mW
       (``doc/cmos.rst``)

Notes
-----

- The ck2 stage is copied from ``cells/dmx2.spice`` into the bench, because the cell's 44
  latches are not needed here. It must follow any change to that stage.
- With a 5 ps maximum step in place of 10 ps the same deck gave 12.774 against 12.777 mW at
  tt (0.02 %), and took 13 minutes against 9, so the bench keeps 10 ps. Larger steps and the
  default solver were not tried.
- The ripple counter and retiming flip-flop named above have since become the four stages of
  a Johnson ring (``doc/failures/cmos-div8-retiming-margin.rst``), and the switches now hold
  those four stages at count 5.
