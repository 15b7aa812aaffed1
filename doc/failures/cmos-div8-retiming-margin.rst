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

Status
------

Not fixed, because it needs a change in ``cells/div8.spice``. The words still load on the
rising edge of ``ld``, and 50 ps on the rising edge of ``clk250`` is small against the 1.58 ns
capture margin at ss_hot. A ripple slower by about 85 ps (mismatch, or vdd below 1.14 V)
would move the falling edge of ``ld`` and the rising edge of ``clk250`` by a whole clock
period. The margin must be restored in the divider cell.
