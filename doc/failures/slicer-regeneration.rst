Slow regeneration at ss_hot
===========================

What failed
-----------

The slicer bench on ``clkbuf`` resolves 0.51 mV at tt, but only 5.2 mV at ss_hot. The figure
is the smallest input group whose decisions all have the right sign both 35 ps and 110 ps
after the clock crossing.

Cause
-----

The figure is the circuit's, not a trace of the headroom operating point that failed in an
earlier run, because the toggle run comes before the headroom runs and the same 5.19 mV came
back once every run of the bench completed (slicer, ss_hot). A copy of the bench that ran only
the toggle run and printed every decision (ss_hot, schematic) shows that every decision is right
110 ps after the clock, down to 0.5 mV. What grows is the time the slave output takes to
cross zero (mean of each group):

.. list-table::
   :header-rows: 1

   * - Input (mV)
     - 100
     - 20
     - 10
     - 5
     - 2
     - 1
     - 0.5
   * - Clock crossing to output crossing at ss_hot (ps)
     - 16.7
     - 21.6
     - 26.1
     - 30.9
     - 38.2
     - 44.5
     - 50.7

From 10 to 20 ps after the clock the master output grows by a factor of 2.5, which is a
regeneration time constant of about 11 ps. At 105 C and the slow HBT corner the regeneration
pair carries 0.4 mA a side into its 200 ohm loads, so its loop gain (gm x R) is only about
2.5 by hand, and the pair's own junction capacitance, the neutralizing devices and the slave's data
pair all load the master outputs. The master swing was made small on purpose, so it forgets
the previous decision during tracking (``doc/failures/slicer-memory.rst``).

Proposed fix
------------

A copy of the cell with the master tail at 10 units (1 mA) instead of 8, loads unchanged, in
the same toggle-only deck at ss_hot (schematic) gave these crossings:

.. list-table::
   :header-rows: 1

   * - Input (mV)
     - 100
     - 20
     - 10
     - 5
     - 2
     - 1
     - 0.5
   * - Clock crossing to output crossing, 1 mA master (ps)
     - 15.8
     - 19.2
     - 22.7
     - 26.5
     - 32.4
     - 37.9
     - 44.4

The bench would then read 2.1 mV at ss_hot. The master swing grows to 0.2 V, so the
hysteresis of ``doc/failures/slicer-memory.rst`` and the clock load on ``clkbuf`` must be
measured again before the cell changes, and the slicer draws 0.2 mA more.

The specification sets no sensitivity for the slicer. Its smallest eye at the slicer input is
40 mV, and at ss_hot the output already crosses 21.6 ps after the clock at 20 mV. The 35 ps
point is the bench's own. The cell is unchanged.
