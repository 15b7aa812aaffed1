Retiming flip-flop sampled late in the ripple at ss_hot
=======================================================

What failed
-----------

With ``div8`` clocked by the converter in ``benches/des8_energy.sp`` at ss_hot, the word
clock's rising edges moved by up to 50 ps from word to word (4.053 and 3.988 ns apart) while
ck was steady to 2 ps, and the power window came out 8.058 ns long in place of 8 ns. The
other three corners gave 8.001 to 8.003 ns.

Cause
-----

A copy of the bench with two 1:8s in place of eighteen, run at ss_hot (schematic), gave the
timing below. Delays run from the rising edge of ``cki`` at mid-swing.

================================================  ==========
Edge                                              ps
================================================  ==========
``q3`` rising, after the ripple                   330
``q3`` falling, after the ripple                  412
next rising edge of ``cki``                       497
``r1`` clock-to-output after ``q3`` rising        113
``r1`` clock-to-output after ``q3`` falling       285
================================================  ==========

The falling edge of ``q3`` passes all three toggle stages and reaches the retiming
flip-flop 85 ps before it samples, so its clock-to-output delay grows by 170 ps. ``rn`` then
rises only just before the retiming latch closes, and the delay from ``rn`` to the falling
edge of ``ld`` varies from 455 to 517 ps. ``ld`` rises on the other edge of ``q3`` and stays
within 6 ps of its period.

A second weakness showed once the ripple was gone. The latch's 3 um PMOS pair could not take
``rn`` to the rail in the 250 ps it is open at the slow corners. In the scratch deck of the
trials below, ``rn`` stopped at 0.86 V at ss_cold and 0.70 V at ss_hot with vdd at 1.08 V,
then floated and sagged by about 0.1 V while the latch was closed. ``clk250`` is taken from
``rn`` through two inverters, so its rising edge followed that floating level. The ripple
divider had the same latch, and in a copy of the bench that writes its waveforms (ss_cold,
schematic) its ``clk250`` moved by up to 12 ps from word to word, while its window of
8.001 ns hid the movement.

Fix
---

The ripple and the retiming flip-flop were replaced by a Johnson counter. Four true
single-phase flip-flops form a twisted ring, all on ``cki``. Every stage takes outputs that
settle one clock-to-output delay after the edge, so it has the rest of the period as setup.
The fourth stage is the third one period later and takes the retiming flip-flop's place in
front of the latch. It takes q3 and (qb1 or q2), with the gate merged into its first stage,
which leaves the eight-state cycle as it is and brings each of the other eight states onto it
within five periods.

Other changes that go with the ring:

- The latch PMOS pair is 6 um (two fingers), so ``rn`` reaches the rail before the latch
  closes at every corner and at vdd 1.08 V. Its NMOS pair went from 1.5 to 1.75 um, which
  sets the load edge. At the 1:8 the output register then has at least 203 ps of setup and
  161 ps of hold over the four corners, against 209 and 127 ps with the ripple divider (a copy
  of ``benches/demux8.sp`` that writes the 1:8 waveforms for start count 0, schematic).
- ``cki`` drives four flip-flops in place of two, so its inverter went from 1/2 to 2/4 um.
- The clock pin went from 1.5/3 to 2/4 um. After 1.5 ns at rest the converter's first pulse
  is 190 ps wide at ss_hot. With the 1.5/3 um pin it reached ``cki`` at 0.75 V and left the
  ring off its cycle, and with 2/4 um it reaches 0.98 V and is counted.
- ``benches/des8_energy.sp`` holds the four ring stages at count 5, and ``benches/demux8.sp``
  sets them by ``.ic``. Count c is ring state k = 2 - c (mod 8) of the list in
  ``doc/cmos.rst``, so the first strobe still follows clock edge c + 1.
- ``benches/des8_energy.sp`` prints ``div8_sample_margin_ps``, the shortest time from an edge
  of any ring output to the next rising edge of ``cki``, and ``div8_latch_margin_ps``, the
  shortest time from an edge of q4 to the next falling edge of ``cki``. Both are taken from
  three edges of each output after the start of the power window.

Results, all from the schematic. The CPU time is that of one run.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - des8_energy, ``window_ns``
     - 8.003
     - 8.000
     - 8.002
     - 8.004
   * - des8_energy, ``power_mw``
     - 12.88
     - 11.25
     - 11.23
     - 14.64
   * - des8_energy, ``div8_sample_margin_ps``
     - 349
     - 294
     - 298
     - 389
   * - des8_energy, ``div8_latch_margin_ps``
     - 96
     - 57
     - 63
     - 124
   * - des8_energy, CPU time (s)
     - 470
     - 405
     - 444
     - 532
   * - demux8, bit errors in 320 bits
     - 0
     - 0
     - 0
     - 0
   * - demux8, CPU time (s)
     - 415
     - 372
     - 411
     - 458

With the ripple divider the same runs gave 12.78, 11.09, 11.10 and 14.53 mW, so the ring,
its larger clock inverters and the latch cost 0.7 to 1.5 % of the supply power of the
eighteen 1:8s and the divider. The window's few ps over 8 ns follow the converter: in a copy
of the bench that writes its waveforms (schematic, ``cki`` at 2/4 um and the latch still at
3 um) the converter's high time grew by 4 ps at ss_hot and 7 ps at ss_cold over the window.

At ss_hot with ``--at vdd=1.08``, a supply below the specification's range run for margin
only, des8_energy found no word clock (331 CPU-s), nor did a copy of it with the ripple
divider, because the clock
converter's output then swung only from 0.5 to 1.1 V and never clocked the divider. A copy of
the bench that keeps the converter at 1.14 V and puts the divider and the 1:8s at 1.08 V
(ss_hot, schematic) gave ``window_ns`` 8.002, a ring setup of 267 ps and a strobe latch setup
of 56 ps (343 CPU-s). In the same copy the ripple divider's ``q3`` fell 30 ps before the
retiming flip-flop sampled, which missed it, and ``clk250`` rose a period late, about 700 ps
after ``cki`` fell, so the window found no third edge before the end of the run (356 CPU-s).

Trials
------

The first three trials ran ``div8`` alone on an ideal 2 GHz clock (vdd swing through 50 ohm
and 40 fF, spines of 200 fF, ss_hot, schematic), beside the ripple divider on the same
clock, in a scratch deck.

.. list-table::
   :header-rows: 1

   * - Trial
     - Outcome
   * - synchronous down counter of three flip-flops on ``cki``, next state from an AOI22 and
       one complex gate, retiming flip-flop kept
     - the retiming flip-flop had 294 ps, but the counter's own third input settled 361 to
       375 ps after the edge and kept only 135 to 140 ps, because the flip-flops' falling
       outputs take 190 to 250 ps at ss_hot
   * - Johnson ring with the gate in the third stage, the fourth stage at 1 and at 2 times
       the width
     - ring setup 280 to 285 ps, but q4 fell 215 to 224 ps after the edge, 34 to 40 ps
       before the latch opens, under the gate's input and the latch
   * - the ring as built, with the latch at its earlier 3 um PMOS and 1.5 um NMOS
     - ring setup 304 ps and latch setup 59 ps, but ``rn`` stopped at 0.87 V and floated
   * - the ring with ``cki`` at 1.5/3 um, in des8_energy and demux8 at ss_hot
     - ``window_ns`` 8.010; demux8 found no word for start count 2, because the first
       converter pulse left the ring at 0110 and the words came three periods late
   * - the ring with ``cki`` at 2/4 um, latch unchanged, in des8_energy at ss_cold
     - ``window_ns`` 8.022 and ``div8_latch_margin_ps`` 72; ``clk250`` rose 356 to 375 ps
       after ``cki`` fell, following ``rn`` as it floated at about 0.78 V
   * - the latch at 6 um with the NMOS pair at 1.5, 2 and 3 um (the scratch deck, ss_cold)
     - the load edge 34 ps later, 27 ps earlier and 68 ps earlier than with the ripple
       divider; 1.75 um gave 7 ps earlier, and 14 ps earlier with the 2/4 um clock pin
   * - the clock pin at 1.5/3 um and ``cki`` at 2.5/5 um, in a copy of demux8 for start
       count 2 (ss_hot)
     - the converter's first pulse reached ``cki`` at 0.81 V, counted but with little to
       spare; the 2/4 um pin gives 0.98 V, against 0.95 V with the ripple divider
