CDR limit cycle over three steps
================================

What failed
-----------

The first ``mm_cdr`` summed the votes of every word of its N-word period. In the closed loop
of ``benches/logic/mm_cdr_tb.sv`` (a lane model in the testbench that votes early below a
target code and late above it, one word of delivery and the capture register), the code swung
over four codes (three steps) around targets 40.5, 63.5 and 0.4 at N = 3.

Cause
-----

With a loop latency of D = 2 words, the first two words of each period were sampled with the
code from before the last step. At N = 3 they outvoted the one word sampled with the new code,
so the loop stepped once more past the target before it turned.

Fix
---

The first D words of each period are not counted, so every decision rests on the N - D words
sampled since the last step. The same bench now shows two codes (one step) at all three
targets, and a single word of votes moves the code for two of the four word positions of an
N = 4 period, as designed.
