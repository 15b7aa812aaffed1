Sampling instant
================

The calibration trains the interpolator code against the instant at which a bank A slicer
really samples its input. That instant differs from the phase at the interpolator output,
because qbuf, pi_core, clkbuf and the slicer's own aperture add a delay that moves between
corners. The ``sampling`` bench (``benches/sampling.sp``) measures it on the schematic at
codes 0, 16, 32 and 48, against the time origin of the clock phases.

Bench
-----

The bench holds the clock path, the eight slicers and the first divider as the lane connects
them (``benches/lane/rx_lane.spice``). That circuit is ``benches/include/sampling.spice``, which
the characterisation's sampling decks share (``doc/characterisation.rst``), and the bench brings
the supplies, the clock sources, the code pins and the step. It powers up the way the lane does:

- One transient from zero supplies with ``uic``: vdd ramps from 0 to 0.5 ns, vcc from 0.5 to
  1.5 ns and the 100 uA reference (10 Mohm across it) from 1.5 to 2 ns. The solver is KLU and
  the maximum step is 2 ps, as in the lane.
- Clock phases as the lane drives them: 0.5 V swing, 20 ps edges, 50 ohm and 9.6 pF, period
  125 ps, phase k crossing its mid level rising at k/360 x 125 ps. The time origin is the
  rising crossing of the ck0 source, so ck0 crosses at 0 mod 125 ps. The mean level of every
  phase follows qbuf's centre tap (``xq.vt``) through a voltage-controlled source behind a
  0.2 ns low pass, and each phase sits at the tap until its first edge after 6 ns, so the
  coupling caps carry no charge while vcc ramps.
- ``qbuf``, ``pi_core`` and ``clkbuf``, with ``bias`` and ``dacbias``. The code pins (w0 to
  w15, qi, qq) sit at vdd or 0 as in ``doc/clock.rst``.
- Bank A's middle data slicer is measured at threshold and trim code 0, with the slicer bench's
  output load. It samples on the rising edge of ckp - ckn. The other three bank A slicers
  share its inputs at the lane's tt thresholds (-38, +38 and +57 steps, from
  ``benches/lane/codes.toml``) and leave their outputs unloaded.
- Bank B's four slicers take the clock pair swapped, at the same thresholds, on an input held
  at +20 mV behind 140 ohm a side, so their decisions stay put.
- The divider is ``cmldiv`` (units=6, ifollow=6, qfollow=6) on clkbuf's divider pair, as the
  lane's first divider. Its outputs are unloaded.
- The input of bank A is a differential step from -20 mV to +20 mV (or back) behind 140 ohm a
  side, the CTLE2 load that drives the slicers in the lane, with 10 fF a side for 100 um of
  wire. The source ramps linearly in 25 ps (15 ps from 20 to 80 %). Its common mode is a line
  in vcc through the slicer common modes that ``doc/frontend.rst`` gives (vcc - 0.348 V at
  2.5 V, vcc - 0.377 V at 2.375 V and vcc - 0.318 V at 2.625 V), and it scales with vcc while
  vcc ramps.

Measurement
-----------

The sampling instant is the arrival time of the step, taken as its 50 % crossing at the slicer
pins, at which the decision of one sampling edge flips. A trial holds the old level for a
period, steps to the new level at the trial's arrival time and returns 75 ps after the clock
crossing, so every decision before a trial is the old one. The decision is read from the slave
output 100 ps after the rising crossing of ckp - ckn.

Eight trials bisect the arrival over -96 to +32 ps around the slicer's clock crossing, which
leaves 0.5 ps. Each code is bisected for a rising and a falling step. The figure is their
mean, which cancels the slicer's own offset and memory, and their difference is printed as a
check. The source-to-pin lag (about 6 ps through 140 ohm) is measured at every trial and added.

The transient pauses after each trial to place the next step, and between codes to set the
code pins. The first trial waits until 30 ns, as the lane waits for its first symbol, because
vbdac comes within 1 % of its final level only 27 to 33 ns after the reference (dacbias
bench). The codes follow in the order 0, 32, 48, 16, so that only the step from 32 to 48 moves
the units' switch lines (4.3 ns), which get 15 ns. The other two changes only switch the
quadrant select and get 2 ns. The run is 68 simulated ns.

Clock settling
--------------

The slicer's clock crossing is taken every 2 ns from 8 ns on and printed relative to the
crossing just before the first trial. At code 0 it rises between 10 and 18 ns, by
0.3 ps (ss_cold) to 2.7 ps (ff_cold), and comes back within 0.13 ps of its
final place by 26 ns at every corner. The first trial at 30 ns is therefore set by the clock
as well as by vbdac. The table gives the crossing against the one at 29.8 ns.

==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner      8 ns   10 ns  12 ns  14 ns  16 ns  18 ns  20 ns  22 ns  24 ns  26 ns  28 ns
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt          +0.18  +0.08  +0.25  +0.47  +0.68  +0.69  +0.51  +0.36  +0.23  +0.13  +0.05
ss_hot      -0.27  +0.08  +0.35  +0.62  +0.76  +0.75  +0.63  +0.44  +0.26  +0.13  +0.05
ss_cold     -0.21  +0.08  +0.17  +0.24  +0.27  +0.27  +0.23  +0.18  +0.13  +0.08  +0.03
ff_cold     -0.08  +0.09  +0.26  +1.88  +2.70  +2.00  +0.53  +0.21  +0.12  +0.07  +0.03
==========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The crossing is given in ps. Over the 16 trials of code 0 that follow it moves by no more than
0.12 ps at any corner.

After the first quadrant change (code 0 to 32, 2 ns allowed) the crossing does not settle the
same way. Over the 16 trials of code 32 it wanders by 0.7 ps (ss_hot) to 2.2 ps (ff_cold), back
and forth from one trial to the next rather than in one direction. At ff_cold this puts the
path delay at code 32 1.4 ps away from code 0 and the two step directions 2.6 ps apart, so the
instants at code 32 are not yet good to the 0.5 ps of the bisection.

Figures
-------

===========================  ================================================================
Figure                       Meaning
===========================  ================================================================
sampling_codeN_ps            sampling instant at code N, modulo 125 ps, in [0, 125)
ps_per_code                  least-squares slope of the instant over the four codes
path_delay_codeN_ps          instant less the code's ideal phase (125/64 ps a code), mod 125
sampling_before_clock_ps     how far the instant at the pins precedes the slicer's clock
                             crossing, mean of all runs
source_to_pin_ps             lag of the step's 50 % crossing from the source to the pins
input_edge_ps                20 to 80 % time of the step at the pins
step_direction_spread_ps     largest difference between rising and falling steps
clock_drift_ps               largest range of the slicer's clock crossing over the 16 trials
                             of one code
bisection_failures           bisections that never saw both decisions (must be 0)
clock_settle_ps              range of the clock crossing over the last 4 ns before the first
                             trial
clock_crossing_Nns_ps        clock crossing after N ns, less the one before the first trial
slicer_clock_swing_v         half the peak-to-peak of ckp - ckn before the first trial
tap_at_first_trial_v         qbuf's centre tap before the first trial
vbdac_at_first_trial_v       vbdac before the first trial
===========================  ================================================================

Results
-------

Figures from ``signoff sim signoff/rx.toml sampling --corner CORNER`` on the schematic, with
estimated wire loads in the cells. Instants are modulo 125 ps from the ck0 crossing.

The bench takes its first trial at 12 ns and runs 50 simulated ns in 478, 548, 654 and 555
s of analysis time (tt, ss_hot, ss_cold, ff_cold), with the reworked slicer DACs. Every column
comes from a whole run of the bench (all four codes).

============================  ======  ======  =======  =======
Figure                        tt      ss_hot  ss_cold  ff_cold
============================  ======  ======  =======  =======
sampling_code0_ps             61.0    73.6    66.1     53.6
sampling_code16_ps            90.8    102.3   95.5     83.7
sampling_code32_ps            122.7   8.7     1.5      115.7
sampling_code48_ps            28.2    39.8    31.8     19.7
ps_per_code                   1.929   1.906   1.894    1.909
path_delay_code0_ps           61.0    73.6    66.1     53.6
path_delay_code16_ps          59.5    71.1    64.3     52.5
path_delay_code32_ps          60.2    71.2    64.0     53.2
path_delay_code48_ps          59.5    71.1    63.0     51.0
sampling_before_clock_ps      14.6    17.6    16.9     11.5
source_to_pin_ps              5.7     6.1     6.0      5.3
input_edge_ps                 16.8    17.2    17.1     16.5
step_direction_spread_ps      3.17    12.05   10.31    2.22
clock_drift_ps                1.42    0.77    1.48     2.99
bisection_failures            0       0       0        0
slicer_clock_swing_v          0.291   0.310   0.312    0.270
tap_at_first_trial_v          1.89    1.67    1.56     2.17
vbdac_at_first_trial_v        0.910   0.922   0.969    0.877
============================  ======  ======  =======  =======

Over codes 16 to 48 the path delay stays within 0.7 ps at tt, 0.1 ps at ss_hot, 1.3 ps at
ss_cold and 2.2 ps at ff_cold; code 0, the first trial at 12 ns, reads 1.1 to 2.5 ps later
than code 16. The path delay runs from about 52.8 ps at ff_cold to 71.1 ps at ss_hot, about
nine codes between corners. The instant lies 11.5 to 17.6 ps ahead of the clock crossing at
the slicer, because the step reaches the master latch through the preamplifier. The rising
and falling steps' instants differ by 12.1 ps at ss_hot and 10.3 ps at ss_cold against 0.85
and 1.26 ps before the DAC rework; the cause is not traced yet, and the lane's codes take the
path delays above as they are (``step_direction`` in ``signoff/pending``).

Notes
-----

- The clock phases reach qbuf through 9.6 pF here and in the lane deck; fed at DC this bench
  stops at its first time point (``doc/failures/sampling-clock-coupling.rst``).
- The lane takes the tap's waveform from a separate power-up run of bias, qbuf and the front
  end. This bench follows the tap in the same transient, which closes a common-mode loop
  around the coupling caps. Whether that loop is behind the wander at code 32 has not been
  checked.
- The bench's own operating point and its power-up are described in
  ``doc/failures/sampling-operating-point.rst`` and ``doc/failures/sampling-power-up.rst``.
