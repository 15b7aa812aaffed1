Receiver logic
==============

The logic (``rtl/``, top ``rx_logic``) takes the 144 bits of the eighteen CMOS 1:8s on every
250 MHz word, delivers a 256-bit word at 125 MHz and sets every code of the lane. It has two
clock domains. The word domain runs on ``clk250`` from the shared divide-by-8 and holds the
capture, the 1:2, the aligner, the PRBS7 checker, the threshold calibration and the CDR. The
host domain runs on ``pclk`` and holds the APB registers and the sequencer, so a clock path
that never starts is still reported. The bit numbering and the codes are those of
``doc/interface.rst``.

Design
------

- **Capture.** The 144 bits are registered on the rising edge of ``clk250``. The 1:8 outputs
  change after the falling edge, so the capture sits half a word period from either change.
  ``capture`` also sorts the bits by symbol (``msb``, ``lsb``, and the error bits at symbols
  8 j + 5 for bank A and 8 j + 4 for bank B).
- **1:2.** ``demux2`` pairs two captured words into 128 symbols (bit 2 k is the MSB of symbol
  k, bit 2 k + 1 its LSB) and 32 error bits, with a valid flag every second ``clk250`` cycle.
  ``word_clk`` falls with each new ``dout`` and rises 4 ns later, in the middle of the word.
- **Aligner.** The word starts on one of four odd symbol phases mod 8, set by the divider start
  states. The aligner takes symbol 0 from the PRBS7 pattern: the marker is the symbol after the
  run ``0 1111111 0`` (the register state 0x7F, once a period), and only a marker on a bank A
  symbol counts, because only those fall on one of the four start positions. After the request
  (the ALIGN command) the first such marker sets the position, and the output words then start
  2 position + 1 symbols into the words of the 1:2. The position is held until the sequencer
  restarts. The aligner has no input from the CDR, so an interpolator wrap from 63 to 0 is an
  ordinary step and nothing shifts per 32 codes.
- **PRBS7.** ``prbs7`` holds a generator (seed 0x7F, 256 bits a word, bit 0 first) that can
  replace ``dout`` for the host's own test, and a checker on the aligned word. The checker
  loads its history from the data until a whole word is error-free, then predicts every word
  from its own history, so a flipped bit is counted once. More than 32 errors in one word drop
  the sync. The count is of bit errors, saturates at 2^32 - 1, and is cleared at the start of
  mission and by the host.
- **Offset calibration.** With ``cal`` set and every threshold at 0, each slicer's 7-bit trim
  is found by a binary search in offset binary, most significant bit first: a trial bit is
  kept when the slicer reads more ones than zeros over 2^average words after settle words.
  A first pass searches a1, a2, ae, b1, b2 and be with a3 and b3 parked at +127, so LSB =
  t1 xor t3 shows t1 alone. A second pass searches a3 and b3 with a1 and b1 parked at +127.
  A slicer whose search ends at either end of the range (trim -63 still reads zero, or +63
  still reads one) is flagged in the calibration fault mask.
- **Level tracking.** Each error slicer follows the +3 level by sign-sign votes at its own
  error bits: on a +3 symbol, an error bit high raises its level by 1/16 of a DAC step, a low
  one lowers it. The data thresholds follow at 0 and at plus and minus 2/3 of the error level
  times a gain that is 1 until the levels have been measured.
- **Level measurement after lock.** Both error levels first track at the lock point for the
  words of level tracking, with both banks driving the CDR, because the lock step can end before
  they have left the levels of the start phase (``doc/failures/logic-stale-level-ratio.rst``).
  Then bank A and then bank B are measured while the other bank's error slicer drives the CDR. The error slicer stands in for t3 at 2/3 of its own level, and
  t3 tracks the +3 level with its own DAC (a +3 symbol is MSB high with the error bit high, and
  t3 reads not-LSB there). Then the error slicer stands in for t1 at -2/3 and t1 tracks the -3
  level. After each, a restoring divider stores gain = 2/3 x own level / error level (1/1024
  units), so the DAC gain of each outer data slicer cancels in its threshold, and in mission
  its threshold follows the tracked error level through that gain.
- **CDR.** ``mm_cdr`` votes at every error bit whose symbol is +3: the error sign times
  d(k-1) - d(k+1), with d the data sign, which is positive when h1 exceeds h-1, that is when
  the sampling instant is early. The votes of the counted words are summed, and the 6-bit code
  moves one step later once the sum reaches the vote threshold (8 by default) and one step
  earlier once it reaches minus the threshold. Otherwise the code holds and the sum is kept.
  The code moves at most once every N words. For the first 1024 words after the loop starts
  the threshold is 1. The code and its decode (``w0`` .. ``w15``, ``qi``, ``qq``) are
  registered together. Lock is declared once the code has stayed within 3 codes peak to peak
  for 255 periods of N words.
- **Sequencer.** On ``pclk`` it steps through the states below. Every step that waits on the
  word domain has a time-out in pclk cycles, and a time-out ends in the fault state with its
  code. A heartbeat (bit 5 of a ``clk250`` counter, so pclk must exceed about 8 MHz) is
  synchronised into ``pclk`` and watched: the word clock is alive after two edges and lost after
  a set number of pclk cycles without one.
- **Crossings.** Every register and command reaches the word domain through one toggle
  handshake (``cdc_bus``), whose data is held still from the request until the acknowledge
  returns, and the status returns the same way. Single bits pass two-flop synchronisers, and
  each domain has its own reset synchroniser (asynchronous assert, synchronous release). No
  combinational path crosses a domain.

CDR latency and update rate
---------------------------

The loop latency is D = 2 words of 4 ns (``clk250``). A word sampled with code c reaches
``din`` one word later, sits in the capture register during the next word, and its votes move
the code at the end of that word, so the third word after it is the first one sampled with a
code that it changed. The D words after a step were sampled before it and are not counted.
Every later word is counted, including the words of an N-word period in which the code held,
because they were all sampled with the present code.

A word holds about two votes (16 error bits, a quarter of them on +3 symbols and half of those
between data of unlike sign). On the characterised pulses h1 - h-1 stays within 3 % of the
main cursor over about 25 ps around the peak, so near lock the sum of one or two words is
mostly noise and residual ISI. A loop that stepped on the sign of each period's sum walked
over 8 to 10 codes at tt and ss_cold (``doc/failures/logic-cdr-code-spread.rst``). With a
threshold of 8 a step needs a clear majority, and near lock one step takes a few tens of
words. Far from lock the votes agree, and the code moves about every 4 to 6 words.

The fast start at a threshold of 1 carries the loop out of weak Mueller-Muller zero crossings
between symbols. Without it, 10 of 64 start codes on the analytic set settled 18 codes from the
lock point with the error levels tracked there, and failed the threshold and error checks.

The lock detector compares the code with a reference every N words. The window restarts at the
present code when its peak to peak exceeds the lock span, and lock is declared after the set
number of periods within it. Lock then holds until the loop is stopped or overridden, so a slow
frequency offset in mission does not clear it.

Register map
------------

The APB block has no wait states (``pready`` is tied high) and decodes ``paddr[7:0]``. Codes
are two's complement in the registers and sign-magnitude on the lane pins, where a sign pin is
high for a positive code (``doc/interface.rst``).

=======  ==============  ====  =====================================================  ==========
Address  Name            Type  Fields                                                 Reset
=======  ==============  ====  =====================================================  ==========
0x00     CONTROL         RW    [0] run, [1] restart (write 1), [2] clear error        run = 1
                               count (write 1), [3] dout from the PRBS7 generator
0x04     STATUS          RO    [3:0] state, [7:4] fault code, [8] word clock alive,
                               [9] CDR locked, [10] aligned, [11] PRBS7 sync,
                               [13:12] align position, [23:16] calibration fault
                               mask (bit k for slicer k)
0x08     ERRORS          RO    PRBS7 bit errors since mission or clear
0x0C     LANE            RW    [3:0] trim, [6:4] CTLE, [8] trim override, [9] CTLE    0
                               override, [12] cal override, [13] cal value
0x10     PI              RW    [5:0] override code, [8] override; [21:16] present     0
                               code (read only)
0x14     BIAS_WAIT       RW    [23:0] pclk cycles before the first step               1024
0x18     STEP_TIMEOUT    RW    [23:0] pclk cycles a step may take                     0x100000
0x1C     CLOCK_TIMEOUT   RW    [15:0] pclk cycles without a word clock edge           1024
0x20     CAL             RW    [7:0] settle words, [11:8] average words as a power    16, 4, 48
                               of 2 (at most 10), [23:16] initial outer level in DAC
                               steps
0x24     WORDS           RW    [15:0] words of level tracking before lock, [31:16]    2048, 2048
                               words of each level measurement
0x28     CDR             RW    [2:0] N, [6:4] lock span in codes peak to peak,        3, 3, 255,
                               [15:8] lock periods of N words, [21:16] vote           8, 10
                               threshold (0 acts as 1), [27:24] fast start of
                               2^k words at a threshold of 1 (0 for none)
0x40+4k  SLICER_SET k    RW    [7:0] threshold override code, [14:8] offset           0
                               override code, [16] threshold override, [17] offset
                               override
0x60+4k  SLICER k        RO    [7:0] threshold, [14:8] offset, [27:16] level in 1/16
                               step (own level for a1, a3, b1, b3, error level for
                               ae, be)
=======  ==============  ====  =====================================================  ==========

Slicers are k = 0 .. 7 in the order a1, a2, a3, ae, b1, b2, b3, be. A trim, CTLE, cal, threshold
or offset override applies on the next word whatever the sequencer does, and the loops keep
running behind it. The PI override stops the CDR, which then declares no lock, so a bring-up
under it ends in LOCK_TIMEOUT. Trim and CTLE follow their register from the load step on, or at
once with their override.

LANE resets to trim 0 and CTLE code 0, and CONTROL resets with run set, so a chip left at its
reset values trains at code 0. Code 0 is not for the specified channel: its cursors h-1 to h4
add up to 0.35 to 0.36 of the main cursor at every corner (``pulse``, schematic,
``doc/frontend.rst``). For that channel the host loads CTLE code 5, whose largest of \|h-1\|,
\|h1\| and \|h2\| is at most 0.080 of the main cursor over the four corners, against 0.094 for
code 4. The transistor lane has run at code 5 at tt and ff_cold, and at code 4 at the slow
corners (``benches/lane/codes.toml``). LANE must be written before TRIM_LOAD, that is during
BIAS_WAIT or with run cleared.

Sequencer
---------

=====  ==============  ==============================================  ==================
State  Name            Leaves when                                     Fault on time-out
=====  ==============  ==============================================  ==================
0      IDLE            run is set                                      none
1      BIAS_WAIT       BIAS_WAIT pclk cycles have passed               none
2      CLOCK_WAIT      the word clock is alive                         1
3      TRIM_LOAD       trim and CTLE are on the lane                   3
4      OFFSET_CAL      every trim is searched                          4
5      LEVEL_TRACK     the levels have tracked for the set words       6
6      CDR_LOCK        the CDR reports lock                            7
7      LEVEL_MEASURE   both banks' outer levels are measured           8
8      ALIGN           the aligner has taken its position              9
9      MISSION         (stays)
15     FAULT           restart, or run cleared                         
=====  ==============  ==============================================  ==================

The wait for the bias covers the DAC gate line, which needs about 11 ns after the reference
on the transistors. The default of 1024 pclk cycles is far longer at any usual pclk. A restart
or a cleared run returns every state to IDLE and clears the fault code.

====  ==================  ======================================================
Code  Name                Cause
====  ==================  ======================================================
0     none
1     WORD_CLOCK          no word clock within the step time-out after the wait
2     WORD_CLOCK_LOST     the word clock stopped in a later state
3     LOAD_TIMEOUT        trim load not acknowledged
4     OFFSET_TIMEOUT      offset calibration did not finish
5     OFFSET_RANGE        a slicer that no trim code nulls (see STATUS [23:16])
6     TRACK_TIMEOUT       level tracking did not finish
7     LOCK_TIMEOUT        no CDR lock
8     MEASURE_TIMEOUT     level measurement did not finish
9     ALIGN_TIMEOUT       no marker on a bank A symbol
====  ==================  ======================================================

Checks
------

``make synth`` runs ``flow/synth.sh``: Yosys with its built-in ``read_slang`` synthesises each
of the twelve modules on its own (``synth -flatten``, no cell library) and fails on a latch,
a logic loop, a warning or a failed ``check``. ``make logic-reset`` runs the Icarus reset test
(``benches/logic/reset.sh``), which counts every output bit of ``rx_logic`` that is X or Z in
reset with both clocks running, and 8 pclk and 200 ``clk250`` cycles after release, and prints
``unknown_outputs``. ``make rtl-test`` runs the Icarus unit testbenches in ``benches/logic/``,
and ``tests/test_logic.py`` runs all three under ``make test``. Each script fails when its tool
is missing or its result line is absent.

The figures below are from those runs. The testbenches model the slicers and the lane
themselves, so none of this comes from the model, the schematic or a layout.

===============  ============================================================================
Run              Result
===============  ============================================================================
synth            12 modules synthesised, 0 latches, 0 loops, 0 warnings
logic-reset      442 output bits, 0 unknown
prbs7_tb         0 failures: generator against the serial rule, sync from an odd start,
                 one flipped bit counted once (also in the last seven bits of a word), two
                 flips counted twice, sync lost on garbage and regained, no sync on zeros
aligner_tb       0 failures: 16 start offsets through capture and the 1:2, all four positions
                 taken and held over 12 words, output continuous with the marker at 0 mod 8
mm_cdr_tb        0 failures: steps every 3 and 4 words, N of 1 and 7 held at 3 and 4, both
                 banks and the bank mask; at a threshold of 8, three votes a word step every
                 5 words and eight every 3, votes of +4 and -4 in turn hold the code, and
                 threshold 0 acts as 1; D = 2 at all four word positions while the code
                 holds; one-step limit cycle at targets 40.5, 63.5 and 0.4 with lock; no
                 lock on a ramp or a random walk, lock on a held code; the decode of all 64
                 codes, 62 to 1 through the wrap
thr_cal_tb       0 failures: offsets of -15.0 to +20.0 mV found within one trim step, a1 and
                 a3 of opposite sign; +40 and -35 mV flagged as a2 and be; with DAC gains
                 0.95 to 1.05 every threshold within 1.2 mV of 0, 2/3 and the outer level at
                 120 mV, and within 1.6 mV after the level falls to 100 mV
rx_logic_tb      0 failures: with the word clock held after reset the sequencer ends in
                 fault 1 (word clock) and reports the clock dead over APB; with the clock
                 running and every slicer reading zero it ends in fault 5 with all eight
                 slicers in the fault mask and a1's trim at -63; trim, CTLE, interpolator
                 and slicer overrides reach the pins, and the present code reads back
===============  ============================================================================

Closed-loop bench
-----------------

``benches/logic/harness.cpp`` runs ``rx_logic`` in Verilator with the link model
(``model/link.hpp``, ``Link``) as its lane. ``make logic-harness`` builds it into
``build/logic/harness`` with ``verilator --cc --exe --build`` and no machine-specific flags.
``benches/logic/lane_bench.cpp`` drives the clocks, the reset and the bus:

- ``clk250`` runs at 250 MHz and ``pclk`` at 50.08 MHz from an unrelated start, so the two
  are asynchronous and their edges slide past each other.
- ``rst_n`` starts high, falls with both clocks stopped, and rises after four pclk cycles.
- In the middle of every word the codes are read from the lane pins (the interpolator code from
  ``w0`` .. ``w15``, ``qi`` and ``qq``, and checked against ``pi_code``; signed codes from sign
  and magnitude), ``Link::next_word`` samples the next word with them, and the word sampled
  one word earlier reaches ``din``. A second delivery register makes D = 3.
- An APB master writes and reads on pclk with a set-up and an access phase.
- A word sampled while the logic holds a CTLE code that the parameters do not hold (code 0 before
  the trim load) is delivered as zeros, and such a word after calibration has begun is an error.

Each case prints a PASS or FAIL line for every check and ``case NAME: pass`` or ``FAIL``. A case
that throws is one failure. Errors in mission are counted three ways, and each must be zero:
the RTL's PRBS7 checker (ERRORS, with sync held), the PRBS7 rule applied by the harness to every
bit of ``dout`` (so a slipped word is caught as well as a flipped bit), and the lane's own
decisions against the symbols sent. A threshold's target is 0 or plus or minus 2/3 of the outer
level for a data slicer and the outer level for the error slicer. The outer level is the median
noiseless +3 input of the bank at its mean sampling phase over the words observed, times the
front-end gain. A threshold is the input at which the slicer reads one half the time
(``slicer_threshold``, offsets included).

Every case runs at CTLE code 4 with 1.5 mV of noise and 0.01 UI of jitter unless it says
otherwise, from a fixed seed. The cases set BIAS_WAIT to 64 and STEP_TIMEOUT to 20,000 pclk
cycles (about 100,000 words), except ``bring_up`` and ``word_clock``, which keep every register
at its reset value.

The parameters are those of ``LOGIC_PARAMS`` (a make variable and an environment variable of
``benches/logic/run.sh``), by default the characterised tt set ``tests/cases/model-tt/``
(schematic characterisation at tt, trimmed to CTLE codes 4 to 6). The analytic test set
``tests/cases/model``, written by ``tests/cases/model_params.py``, stands for no corner and is
kept for ``make test``.

Results
~~~~~~~

From ``SIGNOFF_DIR=build/logic-bench sh benches/logic/run.sh`` (logic bench on the model,
characterised tt set ``tests/cases/model-tt``): 12 cases, 1 failure in one case, 0 unknown
outputs after reset.

===============  =======================================================  ========================
Case             What it does                                             Result
===============  =======================================================  ========================
bring_up         reset to MISSION with the reset values, then 20,000      pass: MISSION after
                 words of PRBS7                                           20,144 words, 0 errors
                                                                          in 2,560,000 bits,
                                                                          worst threshold 2.6 mV
offset_range     a2 at +40 mV and be at -36 mV, beyond the 31.5 mV trim   pass: fault 5 after 993
                                                                          words, mask 0x82, trims
                                                                          +63 and -63
offset_search    a1 +12 and a3 -9 mV, b1 -14 and b3 +0.6 mV, the others   pass: every trim within
                 between -20 and +7 mV, with noise                        0.96 steps of the true
                                                                          offset, 0 errors
dac_gain         a1 0.95, a3 1.05 against ae 1.0; b1 1.025, b3 and be     listed miss: worst
                 0.975                                                    threshold 2.30 mV (b3,
                                                                          be 2.04) against 2 mV
latency          D = 3 by a second delivery register, N = 4 over APB      pass: MISSION after
                                                                          15,531 words, 0 errors
                                                                          in 8000 words, 3 codes
                                                                          peak to peak
drift            after MISSION the data drift 2.5 UI one way, 5 UI back   pass: 160 codes (5.0 UI)
                 and 2.5 UI again at 2.5e-4 UI a word                     followed, 16 wraps each
                                                                          way through 63 and 0,
                                                                          position held, 0 errors
                                                                          in 42,000 words
start_codes      the loop started from each of the 64 codes by the PI     pass: 64 of 64 reach
                 override                                                 MISSION, worst
                                                                          threshold 3.4 mV, 0
                                                                          errors in 1000 words
                                                                          each
gain_drift       the front-end gain falls by 17 % over 20,400 words in    pass: ae 67 to 56, a3
                 mission                                                  45 to 37 codes, worst
                                                                          threshold 1.9 mV,
                                                                          0 errors
word_clock       clk250 held from reset, reset values                     pass: fault 1, clock
                                                                          dead over APB after
                                                                          1,049,734 of at most
                                                                          1,051,648 pclk cycles
cdr_histogram    the RTL's code in mission against the model's loop, both pass: 1 code peak to
                 without noise or jitter, then with them, 16,000 words    peak without noise in
                                                                          both; with noise 2 in
                                                                          both, lock code 0,
                                                                          histograms 0.041 apart
slicer_override  threshold and offset overrides of +43 and +10 on a1 and   pass: +89.95 and
                 -43 and -10 on b1 with the sequencer stopped, read from  -90.18 mV, as the
                 the sign and magnitude pins as the slicer reads them     codes give
cal_far_end      the far end sends PRBS7 through offset calibration, and  pass: trims within
                 the slicers get 2.47 % of it while ``cal`` is set,       1.11 steps, thresholds
                 the largest share of the transistor front end; added     within 1.98 mV, 0
                 offsets of -3.7 to +3.0 mV                               errors in 4000 words
===============  =======================================================  ========================

``cal_far_end`` keeps the far end sending through offset calibration, so a front end that lets
the data through while ``cal`` is set shows as trims far from the offsets and bit errors in
mission (``doc/failures/frontend-cal-short.rst``).

``dac_gain`` fails by 0.30 mV and stays in the bench as a listed miss. It passed at 1.87 mV
with the earlier loop on the same set. We expect the cause to be the narrower code histogram
on a steep flank of the pulse: the loop locks 0.2 UI before the eye centre, where the +3 level
changes by about 2.7 mV a code. With the code at 0 and 1 in about 56 and 44 % of words, the
sign-sign level loop settles near the median, close to the level at code 0, while the bench's
target is the level at the mean phase. This has not been checked by a run yet.

With noise and jitter the RTL's code sits at 63, 0 and 1 (0.2, 55.8 and 44.0 % of words),
0.50 codes rms. On the analytic set the same bench gave ``cdr_histogram`` 1 and 2 codes peak to
peak and ``start_codes`` 64 of 64 (runs of those two cases alone). The fault ``mm_vote_sign``
still fails the bench (below).

The bring-up of ``bring_up`` is plotted in ``doc/plots/training_trace.png`` (``make
training-trace``, logic bench on the model, the characterised tt set ``tests/cases/model-tt``,
the ``bring_up`` case, with the vote-threshold loop). The interpolator code locks near code 0,
so its dither crosses the wrap to 63. The first 5000 words are the bias
wait at its reset value of 1024 pclk cycles.

Training mode
~~~~~~~~~~~~~

``harness train --params DIR --ctle N --out FILE [--corner NAME]`` (``make logic-train
LOGIC_PARAMS=DIR LOGIC_CTLE=N``) brings the logic up at CTLE code N from the reset values, with
the corner's trim, runs 4096 words of mission, and writes and prints the codes that it found as
a section of ``benches/lane/codes.toml``: trim, ctle, pi (the most frequent code over those
words), and each slicer's threshold and offset from the SLICER registers. It fails if the
logic does not reach MISSION, if the parameters hold no response at code N, or if ``--corner``
names another corner. On ``tests/cases/model`` at code 4 it writes pi = 10, data thresholds of
-42 and 42 or 43 steps, error thresholds of 64 steps in both banks, and trims of -9 to +7 steps for
the slicers' own offsets of -4.0 to +3.5 mV.

Logic bench
~~~~~~~~~~~

The ``logic`` bench of ``signoff/rx.toml`` runs ``benches/logic/run.sh``: it builds the harness in
its run folder, runs every case, runs the Icarus reset test, and prints ``failures``, ``cases``
and ``unknown_outputs`` for the rows ``logic_failures``, ``logic_cases`` and ``logic_reset``.
It fails when Verilator, Icarus, make or g++ is missing, when the harness does not build or
stops, or when a summary line is absent. It takes about a minute on one core. ``make test``
runs the ``bring_up`` and ``offset_range`` cases, the training mode and the tests of the
bench's measurements (``tests/test_logic_bench.py``, ``tests/logic_measure_test.cpp``).

The fault ``mm_vote_sign`` (``tests/faults/mm_vote_sign.patch``) swaps the sign of the
Mueller-Muller vote. Applied to a copy of the project, the whole bench on
``tests/cases/model-tt`` printed ``failures = 22`` in 9 of the 12 cases, against 1 without it.

Not built yet
-------------

- The OpenROAD flow, and the flow's signoff rows.
- The 32 error bits of the 1:2 are formed but not used by any block.
- The lane bench does not call the training mode yet, so ``benches/lane/codes.toml`` still
  holds the hand-found codes.
