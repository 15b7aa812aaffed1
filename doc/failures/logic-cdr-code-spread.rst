CDR code over four codes without noise
======================================

What failed
-----------

The plan holds the Mueller-Muller limit cycle within 2 steps where the loop allows and 3 codes
at most. In the logic bench's ``cdr_histogram`` case (analytic parameters
``tests/cases/model``, CTLE code 4, N = 3) the RTL's code spanned 4 codes peak to peak over
16,000 words in mission with no noise and no jitter, and 6 codes with 1.5 mV of noise and
0.01 UI of jitter. On the characterised parameters the model's copy of the loop spanned 8 codes
at tt (CTLE code 5) and 10 codes at ss_cold (CTLE code 4), so ss_cold locked only at code 3.

Cause
-----

Each step rested on the N - D fresh words, one word at N = 3, and a word holds only about two
votes (a +3 symbol between two data of unlike sign at one of 16 error bits). On the
characterised pulses h1 - h-1 stays within 3 % of the main cursor over about 25 ps around the
peak, so near lock the mean vote is small against the spread that noise and residual ISI give
it, and the code random-walked. An open-loop scan of the model at fixed codes showed the mean
vote changing by about 0.3 a code at the lock point, with a second weak zero crossing 8 to
12 codes away at both corners.

Attempts
--------

1. A vote threshold with the sum reset every period. With one or two fresh words a period the
   sum rarely reaches a threshold above 2, so the loop slows without narrowing. Not kept.
2. A vote threshold with the sum kept while the code holds, and the stale words skipped only
   after a step (model, ``--threshold``). Thresholds of 4, 6, 8 and 12 gave 3, 2 to 3, 2 to 3
   and 1 to 2 codes peak to peak at tt and ss_cold. At 4 and 6 tt code 5 still walked (11 and
   10 codes); at 8 every CTLE code from 3 to 6 locked at both corners. Counting the stale
   words as well gave no better spread and no better jitter tracking. A threshold of 8 was kept.
3. In the RTL a threshold of 8 alone made 10 of 64 start codes on the analytic set settle 18
   codes from the lock point, at a weak zero crossing between symbols with the error levels
   tracked there (``start_codes``). A fast start of 1024 words at a threshold of 1 carries the
   loop out of it, and all 64 then reached the lock point.

Fix
---

``mm_cdr`` keeps the vote sum while the code holds and moves the code only once the sum
reaches the vote threshold (CDR register, 8 by default), at most once every N words, with the
D words after a step not counted. The first 1024 words after the loop starts run at a
threshold of 1. The lock detector declares lock once the code has stayed within 3 codes peak
to peak for 255 periods of N words. ``model/training.cpp`` runs the same loop and detector.

Runs
----

- Logic bench on ``tests/cases/model-tt`` (``benches/logic/run.sh``): ``cdr_histogram`` 1 code
  peak to peak without noise in the RTL and the model, 2 codes with noise in both, histograms
  0.037 apart; 9 of 10 cases pass, and ``dac_gain`` misses by 0.34 mV (``doc/logic.rst``).
- Logic bench on ``tests/cases/model``, ``cdr_histogram`` and ``start_codes`` alone: 1 and 2
  codes, and 64 of 64 start codes.
- Model on ``/work/params/tt`` and ``/work/params/ss_cold``: 1 and 3 codes peak to peak, every
  CTLE code from 3 to 6 locks at both corners (``doc/model.rst``).

The loop's lock point is still 0.19 to 0.20 UI from the eye centre at both corners, so the
timing margin stays far under the 0.1 UI row at ss_cold. That is a property of the
Mueller-Muller zero crossings on these pulses, not of the spread.
