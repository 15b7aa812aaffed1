Characterisation
================

The link model takes its parameters from block simulations made at its own corner, in the same
CI run, with nothing cached. ``python/alster/characterise.py`` writes nine short decks, runs them
as parallel ngspice processes (one thread each) and writes the four files of
``doc/interface.rst`` (Model parameters) into one folder. One corner costs 524 to 619 CPU-s
(8.7 to 10.3 CPU-minutes). The ``characterise`` command bench of ``signoff/rx.toml`` runs it
into ``model/`` of its run folder. No row reads its figures; it serves to characterise one corner while working, and the
``model`` and ``lane`` commands are meant to call the module themselves.

Every figure below is from the schematic with estimated wire loads, from
``signoff sim signoff/rx.toml characterise --corner C`` unless another run is named.

Decks
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Start and run
   * - ``pulse_c3`` to ``pulse_c6``
     - ``link.spice`` and ``frontend.spice`` as in ``pulse``, every slicer at threshold code 0,
       clkbuf held with ckp low
     - Newton operating point with KLU, one +3 symbol launched at 0.25 ns, 4.75 ns at a 2 ps
       maximum step
   * - ``sampling_0``, ``_16``, ``_32``, ``_48``
     - ``benches/include/sampling.spice`` as in ``sampling``, at one interpolator code
     - power-up from zero supplies, clocks from 6 ns, first trial at 12 ns, seven trials for
       each step direction, 15.8 ns at a 5 ps maximum step
   * - ``slicer``
     - bias, dacbias, clkbuf held with ckp low, one slicer behind 140 ohm a side
     - one DC sweep through five code settings

The decks are independent, so a corner takes as long as its longest deck when each has a core.
``--jobs`` or ``CHARACTERISE_JOBS`` limits how many run at once (default: all nine). A deck that
fails, stops, or leaves an output missing or garbled fails the command, and no parameter file is
written then.

Pulse responses
~~~~~~~~~~~~~~~

Each CTLE code is one deck, written as the ``pulse`` bench writes it but started from an
operating point instead of a 12 ns power-up. With every slicer at threshold code 0 the
operating point converges under KLU at all four corners, through dynamic gmin stepping, as in
``ctle`` (``doc/failures/frontend-op-slicer-dacs.rst``). A threshold moves current between the two sides
of a preamplifier and keeps the sum, so the load on CTLE2 barely changes.

With the channel joined to the pads the operating point fails at ss_hot: with KLU after 6 s,
and with the default solver after gmin stepping, source stepping and the transient operating
point (153 CPU-s). The deck therefore joins the channel's end to the pads through two switches
(1 mohm on, 1 Gohm off) that close between 10 and 11 ps. At DC the channel's 100 nF coupling
capacitors leave nothing on the pad side but the pads, so the open switches change no voltage,
and the operating point with them open converges at ss_hot in 7 s.

The transmitter launches at 0.25 ns, two clock periods, and the run goes on 4.5 ns after the
launch, as in ``pulse``. The responses are resampled at 1 ps from the launch, their mean over
the first nanosecond is taken away and they are written as ``pulse_cN.txt``. The cursors are
measured as ``pulse`` measures them.

Codes 3 to 6 are written at every corner. The least residual ISI falls at code 5 at tt and
ff_cold and at code 4 at ss_hot and ss_cold (``doc/frontend.rst``), and the model trains the code
on the statistical eye, which may prefer a neighbour. So every corner carries at least one code
either side of its choice. Codes 0 to 2 leave h1 at 0.11 or more and code 7 at -0.19 or less at
every corner, and cannot win. One set for all corners keeps the characterisation independent of
``benches/lane/codes.toml``, which the trained codes are to replace.

Sampling instants
~~~~~~~~~~~~~~~~~

The sampling bench's deck has no operating point with its slicers
(``doc/failures/sampling-operating-point.rst``). With every slicer at threshold code 0 it still
fails at tt and ss_cold, with KLU (8 CPU-s) and with the default solver (296 and 353 CPU-s), and
ngspice's transient operating point (``optran``, 10 and 2 ps steps, with and without its supply
ramp) stops at its first time point. The decks therefore power up from zero as the bench does,
and each measures one code, with the code pins at that code from t = 0.

- The first trial waits until 12 ns. With the first trial at 8 ns the instant at code 0 read
  56.9 ps at tt, against 59.9 ps at 12 ns (both at a 2 ps step), while the clock crossing was
  the same within 0.1 ps, so the slicer's own lead had moved. Most likely this is ``vbcas``,
  the gate of the slicer's DAC cascodes, which is still rising at 8 ns (1.11 V against 1.37 V
  settled at ff_cold, in a 24 ns copy of the bench's power-up); until it is up, the cascodes
  do not hide the DAC capacitance from the preamplifier emitters.
- The four clock phases follow the centre tap of a replica of qbuf with its own bias, as the
  lane's sources follow a separate power-up of bias and qbuf. The sampling bench's sources follow
  the measured qbuf's own tap, which closes a loop in which the tap drifts: 1.88 V at 12 ns at tt,
  against 1.50 V in the lane; and 1.10 V at 6 ns, 2.38 V at 16 ns and 2.07 V at 23 ns at
  ff_cold, with the slicer's clock crossing 2.6 ps late at the top (24 ns copy of the bench's
  power-up). With the replica the tap at the first trial is 1.499, 1.403, 1.296 and 1.613 V
  (tt, ss_hot, ss_cold, ff_cold; the lane has 1.501, 1.405, 1.299 and 1.613 V at its launch).
- The bisection runs over -56 to +8 ps of source arrival against the slicer's clock crossing,
  seven trials to 0.5 ps, for a rising and then a falling step, each trial as in the sampling
  bench. The instant lies 17 to 24 ps before the crossing at the source, and each direction up
  to 6.1 ps from their mean.
- The maximum step is 5 ps. At tt it moved the instant at code 0 by 0.1 ps against 2 ps
  (60.00 and 59.91 ps) and cut the deck from 160 to 93 CPU-s. Starting the clocks at 9 ns
  instead of 6 ns saved 3 CPU-s and moved the instant by 0.02 ps, so they start at 6 ns as in
  the bench and the lane.

Each deck prints its trials. The Python code replays the bisection, checks that every clock
crossing comes two periods after the last (within 5 ps) and that the step's crossing at the pins
lies in its window, and fails a bisection that never saw both decisions. The instant of a
direction is the last clock crossing plus the final arrival plus the mean lag from the source
to the pins, modulo 125 ps from the ck0 crossing. ``sampling.txt`` holds the mean of the two
directions.

Slicer steps
~~~~~~~~~~~~

The ``slicer`` deck holds one slicer whose master latch tracks, and sweeps its input at
threshold and trim codes 0, at threshold codes +127 and -127, and at trim codes +63 and -63.
One source drives each group of code pins (threshold magnitude and sign, trim magnitude and
sign), and behavioural sources move the input and the groups as piecewise-linear functions of
one swept voltage, so the five settings are one DC sweep from one operating point. In five
``dc`` commands each started from a fresh operating point, and at ss_hot the fourth failed.
The one operating point converges through dynamic gmin stepping, at ss_hot through true gmin
stepping after the dynamic stepping failed.

Each threshold is the input at the pins where the preamplifier outputs balance. The threshold
step is the line through codes +127 and -127, as in the slicer bench, and the trim step the line
through +63 and -63. The slicer reads 1 above its threshold, so its offset is minus the
threshold at codes 0. The slicers run without mismatch, so ``slicers.txt`` gives all eight the
same values.

``corner.txt`` holds the rows ``corner``, ``trim`` (the termination code that ``pulse`` uses),
``vdd_v`` and ``vcc_v``.

Figures
-------

The command prints ``<deck>_cpu_s`` for each deck and ``cpu_s`` in all; for each CTLE code
``pulse_cN_main_mv``, ``pulse_cN_main_ps``, ``pulse_cN_hm1``, ``pulse_cN_h1`` and
``pulse_cN_h2``; for each interpolator code ``sampling_codeN_ps``, ``sampling_codeN_spread_ps``
(falling less rising), ``sampling_codeN_drift_ps``, ``sampling_codeN_clock_swing_v`` and
``sampling_codeN_tap_v``; and ``slicer_offset_mv``, ``threshold_step_mv`` and ``trim_step_mv``.

========================  ======  ======  =======  =======
Figure                    tt      ss_hot  ss_cold  ff_cold
========================  ======  ======  =======  =======
main cursor, code 3 (mV)  140.2   137.9   148.3    140.8
main cursor, code 4 (mV)  139.9   139.7   150.2    137.9
main cursor, code 5 (mV)  131.7   134.6   143.5    125.8
main cursor, code 6 (mV)  126.2   131.1   139.1    117.9
h1, code 3                0.113   0.064   0.083    0.138
h1, code 4                0.057   0.003   0.017    0.093
h1, code 5                -0.030  -0.085  -0.082   0.024
h1, code 6                -0.133  -0.183  -0.192   -0.075
sampling instant, 0 (ps)  60.00   73.23   64.38    51.16
sampling instant, 16      91.30   104.80  95.71    82.46
sampling instant, 32      122.50  10.71   1.82     113.67
sampling instant, 48      28.81   42.33   33.21    19.96
falling less rising (ps)  -2.4    -12.2   -6.4     0.0
threshold step (mV)       1.976   2.092   2.094    1.831
trim step (mV)            0.5095  0.5357  0.5382   0.4761
offset (mV)               0.114   0.140   0.111    0.096
========================  ======  ======  =======  =======

The main cursor comes 1346 to 1366 ps after the launch, and h-1 is 0.018 or less (code 3 at ff_cold).
The step direction's spread is the same at every code of a corner within 0.1 ps.

Comparison with the full benches
--------------------------------

At tt, against ``signoff sim signoff/rx.toml pulse --corner tt`` and
``signoff sim signoff/rx.toml sampling --corner tt``, both run on the same cells as the
characterisation (schematic). Each cell gives the characterisation first and the full bench
second.

====  ===============  ===========  ===============  =================  ===============
Code  main (mV)        time (ps)    h-1              h1                 h2
====  ===============  ===========  ===============  =================  ===============
3     140.18 / 139.82  1364 / 1364  0.0080 / 0.0080  0.1135 / 0.1151    0.0612 / 0.0614
4     139.87 / 139.48  1358 / 1358  0.0014 / 0.0014  0.0574 / 0.0597    0.0345 / 0.0347
5     131.74 / 131.40  1352 / 1352  0.0000 / 0.0002  -0.0297 / -0.0265  0.0277 / 0.0281
6     126.22 / 125.85  1348 / 1348  0.0000 / 0.0000  -0.1333 / -0.1298  0.0184 / 0.0186
====  ===============  ===========  ===============  =================  ===============

The main cursor reads 0.3 % higher and h1 0.002 to 0.004 lower, at the same time. ``pulse``
holds the slicers at the include's threshold codes and launches at 12 ns, when ``vbdac`` is
still about 1 % low; which of the two accounts for the difference was not traced. Code 5 keeps
the least residual ISI at tt (0.030 against 0.028 in ``pulse``).

========================  =====  =====  ======  =====
Sampling instant (ps)     0      16     32      48
========================  =====  =====  ======  =====
characterisation          60.00  91.30  122.50  28.81
sampling bench            60.48  90.94  122.55  28.24
========================  =====  =====  ======  =====

The instants agree within 0.6 ps, about one bisection step. The bench measures the codes one
after another from 12 to 50 ns in one run, with its tap at 1.88 V, and reads the two step
directions 2.18 ps apart at most; the characterisation reads them 2.38 to 2.41 ps apart, the
falling step earlier.

Cost
----

CPU seconds of each deck from its process's own usage, two decks at a time, on a machine
running 10 to 12 other simulations on its 8 cores:

==========  ==========  ===========  ======  =====  =========
Corner      pulse       sampling     slicer  total  wall (s)
==========  ==========  ===========  ======  =====  =========
tt          23.8-26.9   104.8-107.6  8.8     535    273
ss_hot      23.2-30.0   98.3-104.2   13.8    524    265
ss_cold     25.0-28.0   113.9-123.6  10.8    589    301
ff_cold     23.3-27.1   124.8-129.5  10.0    619    312
==========  ==========  ===========  ======  =====  =========

The pulse and sampling columns give the range of the four decks of each kind. An earlier run at
tt on a less loaded machine, whose sampling decks differed only in where they looked for the
clock crossing before the first trial, took 458 CPU-s (18.9 to 22.8, 89.8 to 91.8 and 8.6 s),
so the load alone moves the figures by about 15 %. With a core for each deck a corner
takes about as long as one sampling deck, about two minutes. The full benches took 72 to
78 CPU-s a code (``pulse``, eight codes, 600 CPU-s) and 517 s of analysis (``sampling``) at tt
in the same session.

Parameters at tt for the logic bench
------------------------------------

``make model-tt`` runs the characterisation at tt (or takes the run named by ``MODEL_TT_RUN``)
and writes a trimmed set into ``tests/cases/model-tt/`` with ``python/alster/model_set.py``:
CTLE codes 4 to 6, each pulse response from where either bank first reaches 0.1 % of its peak
to where it last does (1.295 to about 4.1 ns after the launch) on the 1 ps grid, volts rounded
to 10 uV, and the sampling, slicer and corner files at four significant digits. The set takes
192 kB, and the generator fails above 200 kB. The committed set is from the tt run above.

Open points
-----------

- The pulse and slicer decks depend on gmin stepping for their operating points, which has
  converged at every corner so far but has no margin that a run can show.

- The sampling decks pay the whole power-up each, 12 of their 15.8 simulated ns. An operating
  point of the clock path with its slicers would cut them to a few nanoseconds.
- The rising and falling steps' instants differ by 2.4 to 12.2 ps over the corners, and the
  cause is not traced (``step_direction`` in ``signoff/pending``).
- The sampling bench's own sources let qbuf's centre tap drift (above), which moves its clock
  crossing by up to 2.6 ps at ff_cold.
