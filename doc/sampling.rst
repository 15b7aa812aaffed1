Sampling instant
================

The calibration trains the interpolator code against the instant at which a bank A slicer
really samples its input. That instant differs from the phase at the interpolator output,
because qbuf, pi_core, clkbuf and the slicer's own aperture add a delay that moves between
corners. The ``sampling`` bench (``benches/sampling.sp``) measures it on the schematic at
codes 0, 16, 32 and 48, against the time origin of the clock phases.

Bench
-----

The bench holds the clock path and one slicer as the lane connects them:

- Clock phases as the lane drives them: pulses from 0 to 0.5 V with 20 ps edges behind 50 ohm,
  period 125 ps, phase k crossing 0.25 V rising at k/360 x 125 ps. Each phase reaches qbuf
  through 9.6 pF (``doc/failures/sampling-clock-coupling.rst``). The time origin is the
  rising crossing of the ck0 source, so ck0 crosses at 0 mod 125 ps.
- ``qbuf``, ``pi_core`` and ``clkbuf``, with ``bias`` fed 100 uA at ``iref`` and ``dacbias`` on
  its ``ibdac`` sink. The code pins (w0 to w15, qi, qq) sit at vdd or 0 as in
  ``doc/clock.rst``.
- One slicer of bank A (the middle data slicer) at threshold and trim code 0, with the slicer
  bench's output load. It samples on the rising edge of ckp - ckn.
- Every other latch clock pair on clkbuf is the stand-in of the clock bench (one HBT pair,
  Nx=1 a side, on a 0.8 mA tail): two pairs for each of the other seven slicers, bank B's
  swapped, and two for the first divider.
- The input is a differential step from -20 mV to +20 mV (or back) behind 140 ohm a side, the
  CTLE2 load that drives the slicers in the lane, with 30 fF a side for the other three
  preamplifiers of bank A and 100 um of wire. The source ramps linearly in 25 ps (15 ps from
  20 to 80 %). Its common mode is a line in vcc through the slicer common modes that
  ``doc/frontend.rst`` gives (vcc - 0.348 V at 2.5 V, vcc - 0.377 V at 2.375 V and
  vcc - 0.318 V at 2.625 V).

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
check. The source-to-pin lag (about 5 ps through 140 ohm) is measured at every trial and added.

Every fresh operating point of this deck needs gmin stepping, and that does not always get
through (``doc/failures/sampling-operating-point.rst``). The whole bench is therefore one
transient from the operating point at code 0. It pauses after each trial to place the next
step, and between codes to set the code pins. The clock crossing settles within 0.05 ps only
after about 2 ns, so the first trial waits 4 ns. The codes follow in the order 0, 32, 48, 16,
so that only the step from 32 to 48 moves the units' switch lines (4.3 ns), which get 15 ns.
The other two changes only switch the quadrant select and get 2 ns.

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
===========================  ================================================================

Results
-------

Figures from ``signoff sim signoff/rx.toml sampling --corner CORNER`` on the schematic, with
estimated wire loads in the cells. Instants are modulo 125 ps from the ck0 crossing.

============================  ======  ======  =======  =======
Figure                        tt      ss_hot  ss_cold  ff_cold
============================  ======  ======  =======  =======
sampling_code0_ps             60.4    71.5    --       --
sampling_code16_ps            91.7    103.1   --       --
sampling_code32_ps            122.6   9.0     --       --
sampling_code48_ps            29.2    40.6    --       --
ps_per_code                   1.953   1.958   --       --
path_delay_code0_ps           60.4    71.5    --       --
path_delay_code16_ps          60.4    71.9    --       --
path_delay_code32_ps          60.1    71.5    --       --
path_delay_code48_ps          60.4    71.9    --       --
sampling_before_clock_ps      14.4    17.7    --       --
source_to_pin_ps              5.1     5.6     --       --
input_edge_ps                 16.1    16.3    --       --
step_direction_spread_ps      0.51    0.09    --       --
clock_drift_ps                0.09    0.31    --       --
bisection_failures            0       0       --       --
CPU time, s                   987     948     --       --
============================  ======  ======  =======  =======

The bench finds no operating point at ss_cold and ff_cold, so it has no figures there yet
(``doc/failures/sampling-operating-point.rst``). Those runs give up after 38 and 31 s.

The path delay from the ck0 crossing to the instant at the slicer pins is 60 ps at tt and
72 ps at ss_hot, so it moves by 11 to 11.5 ps between these two corners alone, about six
codes. Within a corner it holds to 0.4 ps over the four codes, and the slope of 1.953 to
1.958 ps a code agrees with the ideal 125/64 ps. The instant lies 14 to 18 ps ahead of the
clock crossing at the slicer, because the step reaches the master latch through the
preamplifier. The clock crossing itself comes to 74.7 ps at tt and code 0, close to the path
delay that ``doc/clock.rst`` gives.

Notes
-----

- The clock phases reach qbuf through 9.6 pF here and in the lane deck; fed at DC this bench
  stops at its first time point (``doc/failures/sampling-clock-coupling.rst``).
- The 0.5 ps of the bisection is the resolution. Rising and falling steps agree within it.
- clock_drift_ps is the largest movement of the slicer's clock crossing over the 16 trials of
  one code. At ss_hot the crossing still creeps by 0.3 ps over a code, so the instants there
  are good to about 0.3 ps.
- The other seven slicers are the clock bench's stand-in pairs, not slicer cells.
