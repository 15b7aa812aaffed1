Sampling instant
================

The calibration trains the interpolator code against the instant at which a bank A slicer
really samples its input. That instant is not the phase at the interpolator output: qbuf,
pi_core, clkbuf and the slicer's own aperture add a delay that moves between corners. The
``sampling`` bench (``benches/sampling.sp``) measures it on the schematic at codes 0, 16, 32
and 48, against the time origin of the clock phases.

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
  20 to 80 %). Its common mode follows the CTLE2 output of the ``fe`` bench, vcc - 0.348 V at
  2.5 V, vcc - 0.377 V at 2.375 V and vcc - 0.318 V at 2.625 V, as a line in vcc.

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

RESULTS

Notes
-----

- NOTES
