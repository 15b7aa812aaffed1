CDR code over four codes without noise
======================================

What failed
-----------

The plan holds the Mueller-Muller limit cycle within 2 steps where the loop allows and 3 codes
at most. In the logic bench's ``cdr_histogram`` case (analytic parameters
``tests/cases/model``, CTLE code 4, N = 3) the RTL's code spans 4 codes peak to peak over
16,000 words in mission with no noise and no jitter (codes 8 to 12, 1.6 % of words at 12), and
6 codes with 1.5 mV of noise and 0.01 UI of jitter (7 to 13, 97 % within 8 to 11). The model's
own loop, now with the RTL's votes, D and N, spans 3 and 6 codes on the same parameters.

Cause
-----

Each step rests on the N - D fresh words, one word at N = 3, and a word holds only about two
votes (a +3 symbol between two data of unlike sign at one of 16 error bits). Without noise the
votes still follow the data pattern through the residual ISI, so the code wanders by a step
more than the latency alone would give. N = 4 (two fresh words) gave the same spans.

Fix
---

None yet. The model applies the code histogram in lock to its margin, and it now takes the
histogram of the RTL's own loop, so the margin figures include this spread. A larger vote
count per step (more error bits, or a dead band on the vote sum) would narrow it. The case
stays in the logic bench as a listed miss (``signoff/pending``).
