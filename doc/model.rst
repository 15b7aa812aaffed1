Link model
==========

The link model is one C++17 program of channel and receiver (``model/``). It reads the
parameter folder that the characterisation writes at a corner (``doc/interface.rst``, Model
parameters), stands in for the analog lane behind ``alster::Receiver`` (``model/receiver.hpp``),
trains its own calibration and CDR on it, and estimates the symbol error rate and the timing
margin at 1e-12 from a statistical eye. The receiver's set-up (``Link``'s constructor and
``set_conditions``) and its waveform step (``next_word``) hold no bench code, so the same
sources can be built as the AMI library.

===============================  ================================================================
File                           Contents
===============================  ================================================================
``model/parameters.*``           reader of the parameter files, pulse response, sampling table
``model/link.*``                 PRBS7 symbols, slicer thresholds, the time-domain ``Link``
``model/training.*``             offset calibration, level tracking and Mueller-Muller loop
``model/statistical.*``          statistical eye of both banks
``model/figures.*``              CTLE choice, lock figures, sinusoidal jitter sweep
``model/model.cpp``              the ``model`` command
``benches/model.sh``             the ``model`` bench of ``signoff/rx.toml``
``python/alster/model_eye.py``   the model's eye on given symbols, measured as the lane measures
``tests/model_test.cpp``         C++ tests (``make model-test``), run by ``tests/test_model.py``
===============================  ================================================================

Parameters
----------

The reader takes ``pulse_c<N>.txt`` for every CTLE code N present, ``sampling.txt``,
``slicers.txt`` and ``corner.txt`` (rows ``corner`` and ``trim`` at least). A missing file, a
missing column, a row with the wrong number of values, a value that is not a finite number, a
time axis that does not rise, a missing slicer or a sampling table without codes 0, 16, 32
and 48 stops it with the file, line and reason. Lines starting with ``#`` ahead of the column
names are skipped, so a generated file can say where it comes from.

Each pulse response is resampled to 1 ps from the launch by linear interpolation and taken as
zero outside the written time. The sampling table is unwrapped so that the instant rises with
the code, and it is interpolated linearly between measured codes, from the last measured code
to the first code of the next period. Code c + 64 samples exactly 125 ps after code c. Bank B
samples 62.5 ps after bank A.

Time-domain receiver
--------------------

Symbol n (Gray-coded PRBS7, ``doc/channel.rst``, periodic over 127 symbols) leaves the
transmitter at n T, with T = 62.5 ps. The input of bank b is the superposition

  v_b(t) = g / 3 x sum over n of a_n p_b(t - n T)

with a_n in {-3, -1, +1, +3}, p_b the bank's response to one +3 symbol and g the front-end gain
of ``Conditions``. Slot i (0 to 63) of word w is sampled at

  t = 64 T w + t_A(c) + (i - 1) T + drift + SJ + RJ

where t_A(c) is bank A's instant of interpolator code c, unwrapped across 63 and 0. Odd slots
are therefore bank A's and even slots bank B's. The drift is ``drift_ui_per_word`` x T x
(w + i / 64) plus a constant that keeps the phase continuous when the rate is changed
(``doc/failures/model-drift-phase-step.rst``), the sinusoidal jitter is ``sj_ui`` x T x sin(2 pi f t) from the moment it was set,
and the random jitter is Gaussian with ``jitter_ui`` x T rms. One Gaussian noise sample of
``noise_mv`` rms is added to the bank's input, shared by its four slicers. With ``cal`` set
the input is zero and only the noise is left.

Slicer k reads 1 when the input exceeds

  s_k G_k T_k + r_k O_k - (o_k + d_k)

with s_k and r_k the threshold and trim steps of ``slicers.txt``, G_k the DAC gain of
``Conditions``, T_k and O_k the threshold and offset codes, o_k the slicer's own offset and
d_k the offset that ``Conditions`` adds. The decoder gives MSB = t2 and LSB = t1 xor t3, and
the 18 streams are packed as ``doc/interface.rst`` says: slot 8 j + s on bit j of streams s and
s + 8, bank A's error slicer at slot 8 j + 5 on stream 16 and bank B's at 8 j + 4 on stream 17.
Noise and jitter come from a fixed seed (xoshiro256** and Box-Muller), so a run repeats on any
compiler.

Training
--------

The model trains as the logic is planned to, using nothing but the 144 bits of each word:

- Offsets. With ``cal`` set and every threshold at 0, each slicer's offset code is bisected
  over -63 to 63, 8 words a step, to the code whose share of ones is nearest one half. t1 is
  searched with t3 parked at +127 and t3 with t1 parked at -127, because LSB = t1 xor t3. A
  slicer that no code can null stops the run.
- Levels. For every error bit whose symbol is decided +3, the bank's level moves up when the
  error slicer reads 1 and down when it reads 0, by the sign of the word's votes. It moves a
  whole DAC step a word for the first quarter of the acquisition and a sixteenth of a step
  after that. The data thresholds are 0 and +-2/3 of the level, each rounded to its own DAC
  step.
- CDR. The loop is ``mm_cdr``'s. On the same symbols each vote is sign(e) x (d(k-1) - d(k+1)),
  with d the data sign (the MSB), which is positive when h1 exceeds h-1, so the sampling is
  early. The votes of both banks are summed, and the code moves one step by their sign once
  the sum reaches the vote threshold either way, at most once every N words. Below the
  threshold the code holds and the sum is kept. The votes of word w first move the code of
  word w + D + 1, and the D words after a step, sampled before it, are not counted. For the
  first 1024 words the threshold is 1. The level codes take the same latency.
- Lock. The RTL's detector is run on the code: every N words the code is compared with a
  reference, the window restarts when its peak to peak exceeds 3 codes, and lock is declared
  after 255 periods within it.

We run the RTL's D = 2, its reset value N = 3 and its vote threshold of 8 (``--latency``,
``--update`` and ``--threshold`` change them; N must lie from D + 1 to 4 and D from 0 to 3).
Training starts at interpolator code 0 and error level code 16, acquires for 3000 words and is
then observed for 8000 words (512,000 symbols). The loop is locked when the detector has
declared lock within the acquisition, the code spans at most 8 codes over the observation, the
means of its two halves differ by at most one code, and each bank's level code spans at most 4
codes without touching 1 or 127. A run with no locked CTLE code fails and prints no figure.

Statistical eye
---------------

For a sampling phase tau after the launch of the decided symbol, bank b sees the main cursor
h_0 = g p_b(tau) and the cursors h_m = g p_b(tau + m T) of every other symbol that the written
response reaches (m = 1 is h1, the symbol before). The ISI is the convolution of the
distributions of a_m h_m / 3 over every m, each level with probability 1/4, on bins of 1/64 of
the noise rms; a shift that falls between bins shares its mass between the two, which keeps
the mean exact. Given the symbol a_0, the error rate adds, over every ISI value x, the
Gaussian probability that a_0 h_0 / 3 + x + noise falls in a region that decodes to another
level, with the bank's effective thresholds from the trained codes. Every symbol level is
equally likely, and the rate of both banks is their mean:

  SER_0(tau) = 1/2 x sum over banks of 1/4 x sum over a_0 of P(decision != a_0)

Random jitter is applied by convolving SER_0 with a Gaussian of 0.01 UI rms out to 8 sigma on
a 0.25 ps grid, and the CDR's code histogram in lock is applied as a weighted sum of the
instants t_A(c) of the codes it visited, each counted in words:

  SER = sum over codes of w_c x (SER_0 * jitter)(t_A(c) - n T + shift)

n being the one symbol offset that brings the histogram's mean phase within half a UI of the
mean peak of bank A's responses. The estimate is taken with shift = 0, at the lock point that
the Mueller-Muller loop found, not at the eye centre. A rate under 1e-300 is printed as -300.

Figures
-------

The ``model`` command prints, for the CTLE code it chooses:

============================  ===================================================================
Figure                        Meaning
============================  ===================================================================
ser_log10                     log10 of the estimated symbol error rate at the lock point
timing_margin_ui              the smaller of the two shifts below
timing_margin_early_ui        how far the whole code histogram can move earlier, in 0.25 ps steps,
                              with the estimate under 1e-12 at every step; 0 when it is not under
                              1e-12 at the lock point
timing_margin_late_ui         the same, later
lock_offset_ui                lock point less the eye centre, the centre being the middle of the
                              range of shifts with the estimate under 1e-12
lock_phase_ps                 mean sampling phase in lock after the decided symbol's launch
lock_code                     most frequent interpolator code in lock
cdr_pp_codes, _rms_codes      peak to peak and rms of the code in lock
cdr_threshold_votes           the vote threshold of the loop
ctle_code                     the chosen CTLE code
residual_isi                  sum of abs(h_m) for abs(m) >= 2 over h_0, bank A, at the lock point
h1, hm1                       h1 and h-1 over h_0 at the lock point
eye_height_worst_mv           smallest eye of both banks with every cursor at its worst, no noise
outer_level_a_mv, _b_mv       error slicers' effective thresholds after training
sj_tolerance_ui               largest peak amplitude of 1 MHz sinusoidal jitter tolerated, see below
jitter_rms_ui, noise_rms_mv   the random jitter and noise that every figure assumes
symbols_simulated             symbols compared in the observation of the chosen code
symbol_errors                 symbol errors among them
ctle_cN_margin_ui             margin of every CTLE code N that locked
ctle_cN_ser_log10             log10 rate of every CTLE code N that locked
============================  ===================================================================

Every characterised CTLE code is trained and judged, and the chosen one has the largest
margin, then the lowest estimate, then the lowest code. A code whose loop does not lock is
printed as ``ctle_cN: no lock`` with the reason and is not a candidate. We choose on the
statistical eye and not on the outer level, because the code that gives the right outer level
over-equalises the channel at the slow corners.

The sinusoidal jitter sweep trains the loop without jitter, then adds 1 MHz jitter of peak
amplitude A (sj_ui of ``Conditions``, half the peak-to-peak) and runs one jitter period (250
words) to settle and four to be judged. A is tolerated when those four periods give no symbol
error and the estimate, with the histogram of the sampling phase of those words in place of
the code histogram, stays under 1e-12. A rises in steps of 0.02 UI up to 1 UI, and the figure
is the last A tolerated with every smaller one tolerated.

Eye on given symbols
--------------------

``model waveform --params DIR --ctle N --symbols FILE --out FILE`` writes the slicer inputs
of both banks (``time_s bank_a_v bank_b_v``, 1 ps steps, the first symbol launched at 0) for
a list of levels, with no symbol before or after them. ``alster.model_eye.measure(params,
ctle, symbols, first, last)`` runs it and measures the eye with ``alster.eye.measure`` over the
lane's lags, so the lane can compare the model's eye heights with its own on the same symbols
(``model_agreement``). There is no noise or jitter in this mode.

Assumptions and omissions
-------------------------

- The lane is linear from the transmitter to the slicer inputs, which the pulse responses
  describe at the characterised trim. The trim code of ``Codes`` is not modelled.
- The slicers are ideal comparators at the sampling instant. Their aperture, hysteresis,
  metastability and sensitivity (``slicer_sensitivity`` in ``signoff/pending``) are left out.
- Noise is white and Gaussian, one sample a decision, the same for the four slicers of a bank.
  Random jitter is Gaussian and independent from one sample to the next.
- Bank B samples exactly half a clock period after bank A. Duty-cycle error of the clock and the
  difference between rising and falling steps in the sampling table (``step_direction``) are
  left out.
- The statistical eye takes every symbol level as equally likely and independent, and the ISI
  ends where the written response ends. The time-domain loop runs PRBS7.
- The model's training follows the logic's rules but is not the RTL. The logic bench closes the
  RTL's own loops around ``Link``.

Tests
-----

``make model-test`` builds ``tests/model_test.cpp`` and runs it on ``tests/cases/``, and
``tests/test_model.py`` runs that target, the ``model`` command and the eye on given symbols.
The known answers:

- a pulse with no ISI, 3 mV of noise and thresholds at 0 and +-2/3 of the outer level gives
  1.5 Q(p_0 / 3 sigma), within 0.1 %, and a 5 mV error of t2 in either direction its own sum;
- a pulse with flat cursors h_0 = 150 mV and h1 = +-15 mV gives an eye of 2/3 x 150 - 2 x 15 =
  70 mV, in the worst-case eye and in the lane's measurement of the waveform, and the bank
  with the larger h1 sets it in either order;
- a symmetric triangle locks at its peak within 2 ps at three path delays, and triangles
  rising over 45 ps and falling over 90 ps (and the reverse) lock T / 3 after (before) the
  peak, where h-1 = h1;
- the word packing puts every slot's symbol on the bits ``doc/interface.rst`` names, bank A on
  the odd slots and each error stream on its own bank;
- with scripted words of eight early votes each and a threshold of 8, the code first moves at
  word 5 and then every 3 words (D = 2, N = 3); votes only in the two words after a step do not
  move it again; at a threshold of 16 two voting words 5 words apart move it once and one
  alone does not; a fast start of 6 words steps twice and then holds;
- the lock detector locks on a held code after the fast start and lock periods + 1 periods,
  and never on a code that steps every 3 words;
- a change of drift rate moves the phase by one word's drift, not by a step;
- the statistical estimate matches the errors counted in 256,000 time-domain symbols at 12 mV of
  noise within 15 %;
- the margin is the smaller side with the lock point 5 ps early or late, and the better
  equalised CTLE code is chosen in either order;
- missing and garbled parameter files, an offset beyond the trim range and a pulse on which
  the loop cannot lock all fail.

Results
-------

The figures below are model figures on parameter sets from the schematic characterisation
(``python -m alster.characterise``), from ``build/model/model figures --params DIR`` with the
RTL's loop (D = 2, N = 3, vote threshold 8, 1024 words of fast start). The sets are
``/work/params/tt`` and ``/work/params/ss_cold``, CTLE codes 3 to 6, characterised before the
``cal`` steering in ``ctle1`` and with the pulse decks started from Newton's operating point.
They are not committed, except the trimmed tt set ``tests/cases/model-tt``. The ``model`` bench
of the clean-clone CI run of the ``cal`` steering, on pulse decks that power up, gave at ss_hot
no lock at code 4 (the lock detector declares none in 3000 words), code 5 chosen, ser_log10
-12.40, margin 0 (lock offset -0.246 UI); and at ss_cold code 4, ser_log10 -18.98, margin
0.024 UI (lock offset +0.180 UI).

=====================  ==============  ==============
Figure                 tt              ss_cold
=====================  ==============  ==============
ctle_code              5               4
lock_code              49              61
cdr_pp_codes           1               3
cdr_rms_codes          0.50            0.52
lock_offset_ui         -0.200          +0.192
ser_log10              -21.5           -13.1
timing_margin_ui       0.028           0.004
residual_isi           0.127           0.128
sj_tolerance_ui        0.10            0.02
symbol_errors          0 in 512,000    0 in 512,000
CTLE codes that lock   3, 4, 5, 6      3, 4, 5, 6
=====================  ==============  ==============

Per CTLE code, log10 rate and margin were -2.1, -9.2, -21.5 and -6.4 with margin only at code
5 (0.028 UI) at tt, and -2.7, -13.1, -10.7 and -4.9 with margin only at code 4 (0.004 UI) at
ss_cold. The same runs with the earlier loop (the sign of each period's sum) locked only at
codes 3 to 5 at tt (code 5: 8 codes peak to peak, lock offset -0.152 UI, log10 rate -4.9, no
margin) and only at code 3 at ss_cold (codes 4 and 5 spanned 10 and 17 codes).

At ss_cold the estimate meets ``model_ser`` (-13.1 against -12), but the margin misses
``model_margin`` (0.004 against 0.1 UI), and the lock point is the main reason. On these pulses h1 - h-1 stays within 3 % of the main cursor over
about 25 ps around the peak and crosses zero two or three times, so the Mueller-Muller loop has
two stable points about 0.35 UI apart, one on each side of the eye centre. At tt code 5 the
loop settled at code 49 (-0.200 UI) in this run, and at code 62 (+0.174 UI, margin 0.04 UI) in
a run without the fast start. The residual ISI of 0.13 is far above the 3 % that the CTLE aims for.

On the analytic test parameters (``tests/cases/model``, written by
``tests/cases/model_params.py``, no corner) the same command chooses CTLE code 4 and gives
ser_log10 = -37.5, a timing margin of 0.084 UI (0.104 early, 0.084 late), 2 codes peak to peak
(0.46 rms), lock code 10, lock offset 0.010 UI, sj_tolerance_ui = 0.12, and no symbol error in
512,000 simulated symbols. The earlier loop gave -17.3, 0.024 UI, 6 codes and 0.10 UI. None of
these reaches the 0.3 UI of sinusoidal jitter at 1 MHz. A scratch run of the loop on the
analytic set, tracking 0.3 UI peak after 3000 words of acquisition, lagged by up to 0.30 UI
at a threshold of 8 and by 0.53 UI with the earlier loop, with symbol errors in both.

The model against the RTL
-------------------------

The logic bench's ``cdr_histogram`` case (``doc/logic.rst``) runs the RTL in Verilator and the
model's own loop on the same parameters (``tests/cases/model-tt``, CTLE code 4, N, threshold
and fast start read from the RTL's CDR register), 16,000 words each after lock. Both calibrate
their own offsets, and the model's levels start at its own value, so only the CDR is the same
algorithm.

===========================  ==========================  ==========================
Condition                    RTL (logic bench)           model (training.cpp)
===========================  ==========================  ==========================
no noise or jitter           lock code 0, 1 code peak    lock code 33, 1 code peak
                             to peak, 0.50 rms           to peak, 0.46 rms
1.5 mV noise, 0.01 UI        lock code 0, 2 codes peak   lock code 0, 2 codes peak
jitter                       to peak, 0.50 rms           to peak, 0.51 rms
===========================  ==========================  ==========================

Without noise the model's loop settled one UI (32 codes) from the RTL's, on the same phase of
the next symbol. With noise and jitter the histograms are 0.037 apart (total variation over
the code's share of words): codes 63, 0 and 1 hold 0.2, 56.2 and 43.6 % of the RTL's words and
0.3, 52.5 and 47.2 % of the model's.
