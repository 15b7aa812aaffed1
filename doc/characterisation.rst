Characterisation
================

The link model takes its parameters from block simulations made at its own corner, in the same
CI run, with nothing cached. ``python/alster/characterise.py`` writes nine short decks, runs them
as parallel ngspice processes (one thread each) and writes the four files of
``doc/interface.rst`` (Model parameters) into one folder. One corner costs 1033 to 1152 CPU-s
(17 to 19 CPU-minutes). The ``characterise`` command bench of ``signoff/rx.toml`` runs it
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
     - the ``pulse`` bench's deck of the code: ``link.spice`` and ``frontend.spice``, the
       slicers at the include's threshold codes, clkbuf held with ckp low
     - power-up from zero supplies, one +3 symbol launched at 12 ns, 16.5 ns at a 2 ps maximum
       step, KLU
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

Each CTLE code is one deck, the ``pulse`` bench's own (``pulse.deck``): it powers up from zero
supplies, the channel joined to the pads from the start, and launches at 12 ns.

The decks started from a Newton operating point before ``cal`` steered CTLE1, and that
converged at all sixteen decks (codes 3 to 6 at four corners). With the steering in ``ctle1``
it converges or fails by chance. What each method did on copies of the sixteen decks, each
with the operating point alone (KLU, schematic):

- Newton with dynamic gmin stepping, as before: 13 of 16, failing at ss_hot at codes 3, 5
  and 6; with the eight slicers' latch nodes given nodesets at their balance point, 9 of 16.
- ``gminfactor`` 2, 3 and 5: 11, 15 and 8 of 16; ``gmin`` 1e-11 and 1e-10: 12 and 11;
  ``rshunt`` 1e12: 15. None converged at all sixteen. ``gminsteps=20``,
  ``srcsteps=20``, ``itl1=1000`` and ``noopiter`` converged at none of the seven failing
  decks they were tried on, with and without the latch nodesets.
- Without the four steering transistors, the divider and switch kept: 4 of 8 at tt and
  ss_hot failed, so the four transistors alone are not the cause.
- Nodesets of every node from a 20 ns power-up, but the thermal nodes and four that KLU cannot
  hold: none of the four codes at ss_hot.
- ngspice's transient operating point alone (``optran 0 0 0``, 30 ns): with 10 ps steps it
  converged at all sixteen in 50 to 58 CPU-s, with 20 ps steps at 12 and with 50 ps steps at
  11. It leaves the channel's 100 nF coupling capacitors uncharged, and the slicer inputs'
  common mode then swung by 0.44 to 0.65 V during the pulse, and the main cursor read 11 to
  16 % high (tt, code 5: 147.3 against 132.8 mV from Newton).

A Newton operating point depends on where its iteration happens to go; the power-up does not.

The run goes on 4.5 ns after the launch, as in ``pulse``. The responses are resampled at 1 ps from the launch, their mean over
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
main cursor, code 3 (mV)  140.5   138.0   150.4    141.6
main cursor, code 4 (mV)  140.4   140.0   152.6    138.8
main cursor, code 5 (mV)  132.5   134.9   146.0    127.0
main cursor, code 6 (mV)  126.9   131.4   141.5    119.2
h1, code 3                0.110   0.059   0.077    0.136
h1, code 4                0.052   0.000   0.010    0.092
h1, code 5                -0.033  -0.087  -0.088   0.019
h1, code 6                -0.136  -0.186  -0.198   -0.080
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

The pulse decks are the ``pulse`` bench's decks of codes 3 to 6, so the two give the same
responses. Where a Newton operating point converges, the power-up agrees with it. Each cell
gives the power-up first (``characterise``) and Newton's operating point second (the former
deck on the same cells: every slicer at threshold code 0, the channel joined to the pads at
10 ps, the launch at 0.25 ns; schematic):

==========  ===============  ===========  =================  ===============
Deck        main (mV)        time (ps)    h1                 h2
==========  ===============  ===========  =================  ===============
tt, 3       140.54 / 140.89  1364 / 1364  0.1104 / 0.1087    0.0608 / 0.0605
tt, 5       132.45 / 132.79  1352 / 1352  -0.0334 / -0.0365  0.0274 / 0.0272
tt, 6       126.91 / 127.28  1348 / 1348  -0.1364 / -0.1399  0.0181 / 0.0179
ss_hot, 4   139.99 / 140.77  1358 / 1358  0.0001 / -0.0032   0.0320 / 0.0318
ss_cold, 4  152.56 / 151.35  1356 / 1356  0.0104 / 0.0096    0.0295 / 0.0299
ff_cold, 5  127.03 / 126.66  1350 / 1350  0.0194 / 0.0176    0.0291 / 0.0291
==========  ===============  ===========  =================  ===============

The main cursors agree within 0.8 %, at the same time, and h1 within 0.004. At the launch at
12 ns ``vbdac`` is still about 1 % low (``doc/frontend.rst``), which the Newton start does not
have; whether it accounts for the differences was not traced.

The sampling instants at tt against ``signoff sim signoff/rx.toml sampling --corner tt``
(schematic, on the cells before the ``cal`` steering; the characterisation gives the same
instants on both):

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

CPU seconds of each deck from its process's own usage, with the four corners run at once
(``signoff sim signoff/rx.toml characterise --corner tt,ss_hot,ss_cold,ff_cold -j 4``), 36
decks on 8 cores:

==========  ===========  ===========  ======  =====
Corner      pulse        sampling     slicer  total
==========  ===========  ===========  ======  =====
tt          121.6-122.4  138.1-139.9  9.8     1055
ss_hot      121.6-122.5  129.7-136.0  15.3    1033
ss_cold     120.6-121.9  154.5-155.4  12.3    1118
ff_cold     121.8-123.0  160.8-166.2  11.2    1152
==========  ===========  ===========  ======  =====

The pulse and sampling columns give the range of the four decks of each kind. The wall time
was not recorded. The pulse decks took 23 to 30 CPU-s each from Newton's operating point with
the launch at 0.25 ns (before the ``cal`` steering, two decks at a time on a machine running
10 to 12 other simulations), so the power-up costs about 95 CPU-s a deck, and a corner about
twice what it did. With a core for each deck a corner takes about as long as one sampling
deck.

Parameters at tt for the logic bench
------------------------------------

``make model-tt`` runs the characterisation at tt (or takes the run named by ``MODEL_TT_RUN``)
and writes a trimmed set into ``tests/cases/model-tt/`` with ``python/alster/model_set.py``:
CTLE codes 4 to 6, each pulse response from where either bank first reaches 0.1 % of its peak
to where it last does (1.295 to about 4.1 ns after the launch) on the 1 ps grid, volts rounded
to 10 uV, and the sampling, slicer and corner files at four significant digits. The set takes
192 kB, and the generator fails above 200 kB. The committed set is from the tt run before the
``cal`` steering in ``ctle1``, whose main cursors at codes 4 to 6 lie 0.4 to 0.6 % under those
above. A set made the same way from the run above gave the logic bench 2 failures instead of
1: ``dac_gain`` passed (worst threshold 1.74 mV) and ``cdr_histogram`` failed, its model loop
locking with noise and jitter at code 32 against the RTL's code 0, half a clock period apart.
The committed set was kept, and that finding is on ``signoff/pending`` (``logic_failures``).

Open points
-----------

- The slicer deck depends on gmin stepping for its operating point, which has converged at
  every corner so far but has no margin that a run can show.
- The pulse and sampling decks pay the whole power-up each, 12 of their 16.5 and 15.8
  simulated ns.
- The rising and falling steps' instants differ by 2.4 to 12.2 ps over the corners, and the
  cause is not traced (``step_direction`` in ``signoff/pending``).
- The sampling bench's own sources let qbuf's centre tap drift (above), which moves its clock
  crossing by up to 2.6 ps at ff_cold.
