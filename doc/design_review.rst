Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
read only the requirements and the plan. They worked concrete cases by hand and reported the
faults they could show. A second review of the plan added the cases Q1 to Q5. Each finding is
kept here with the fix that was adopted and the test or run that covers it. The state says what
has been run so far; "open" means the covering test does not exist yet, and the row is then also
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A code-to-phase table of the interpolator alone leaves out 15 to 40 ps of clock path
       (clkbuf, wiring, latch aperture, less the preamplifier delay), which moves between
       corners and puts the trained code outside a 0.35 UI eye.
     - blocks prbs, model_agreement
     - The table is the slicer's sampling instant against code, measured through qbuf, the
       interpolator, clkbuf and one slicer on the time origin of the pulse response.
     - ``sampling`` bench at every corner; the lane error-free at the chosen code
     - ``sampling`` run at tt and ss_hot (path delay 60.1 to 60.5 ps and 71.5 to 71.9 ps over
       codes 0 to 48); its operating point fails at ss_cold and ff_cold, and the lane has not
       run at a chosen code, so open
   * - R2
     - An emitter follower between CTLE2 and the preamplifiers leaves 0.22 V for a tail that
       needs 0.3 V at ss_cold, and an undegenerated tail reaches 1.6 V Vce at ff_cold.
     - eye and thresholds at ss_cold
     - CTLE2 has one output stage per bank driving the preamplifiers directly; tails are
       degenerated; Vce stays at or under 1.6 V.
     - ``fe`` bench printing each tail's smallest Vce and the largest Vce at ss_cold and ff_cold
     - met in ``fe`` at four corners: smallest tail Vce 0.33 V (CTLE1, ss_cold), largest
       Vce 1.56 V (CTLE2, ss_cold); the slicer tails are open until the lane runs
   * - R3
     - Eighteen free-running divide-by-8s start in any of eight states, so error bits lose their
       symbol index and words are rotated stream by stream.
     - calibration and CDR on silicon
     - One shared CMOS divide-by-8 and one load strobe for all eighteen 1:8s; the error bits'
       symbol index is fixed.
     - ``demux8`` bench from two start states; the lane prints the error streams' symbol phase
     - ``demux8`` met at four corners (0 errors in 320 bits); the lane's error-stream phase is
       open because the lane does not run yet
   * - R4
     - Slow edges and a slow output pole make the interpolator's swing dip 16 to 27 % at
       mid-quadrant codes, where the replica does not look.
     - pi_swing
     - 25 to 31 ps edges at the interpolator pairs, an output time constant of 5 ps or less, and a
       limiting stage biased by the replica loop, with phase, INL and swing taken at its output.
     - ``pi`` bench over 64 codes
     - met: ``pi`` at four corners, swing error 2.6 to 5.2 %, INL 2.35 to 3.86 degrees, no
       backward step
   * - R5
     - With LSB = t1 xor t3, the offset search of t1 runs the wrong way whenever t3 reads 1.
     - slicer_threshold, prbs
     - The calibration parks the other outer slicer at its highest code while it searches one.
     - logic bench cases with opposite offsets of t1 and t3
     - open (logic not built)
   * - R6
     - The eye budget covered 127 symbols, not the 1e-12 statistical eye of the model.
     - model_ser, model_margin
     - The CTLE target is the statistical eye, with residual ISI beyond one UI near 3 %.
     - model bench at both ss corners
     - open (model not built)
   * - R7
     - DAC gain mismatch between slicers and quantisation push the worst threshold error to
       12 mV against 10.
     - slicer_threshold
     - Each outer data slicer measures its own level with its own DAC; a separate 0.5 mV trim
       DAC; DAC units from one shared bias.
     - slicers bench with mismatch; a logic case with DAC gains 5 % apart
     - open (slicers bench and logic not built)
   * - R8
     - Loop latency gives the bang-bang CDR a limit cycle that uses up the timing margin.
     - model_margin
     - Votes are summed and the code moves once every N words, N from D + 1 to 4.
     - model bench with the RTL latency; a logic case with D = 3
     - open (logic and model not built)
   * - R9
     - The aligner acts on an interpolator wrap, where nothing slipped.
     - PRBS in the logic bench
     - Superseded by Q1: the alignment is fixed after lock and a wrap is an ordinary step.
     - logic bench cases with lock near code 0 and near 32, and drift over 2 UI
     - open (logic not built)
   * - R10
     - The sequencer and the register bus ran on the recovered word clock, so a clock path that
       never starts sets no fault code.
     - bring-up
     - pclk for the register block and sequencer, a word-clock-alive counter and synchronisers.
     - logic bench case with the word clock held; the Icarus reset test
     - open (logic not built)
   * - R11
     - An ESD up diode to vdd conducts, because the pad sits near 1.6 V.
     - front end
     - The up diode goes to vcc.
     - ``fe`` bench printing the pad diode current
     - met in ``fe`` at four corners (no diode within 0.54 V of forward bias); the lane's
       operating point is open

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - Q1
     - After lock the CDR follows a 1 UI drift by 32 codes. The dividers run from the
       interpolator clock, so the word boundary moves with the data, and the planned shift of one
       symbol every 32 codes misaligns every later word.
     - PRBS in mission with drift or frequency offset
     - The alignment is made once after lock and then held; the interpolator code may wrap
       freely.
     - logic bench case drifting the data by more than 2 UI each way
     - open (logic not built)
   * - Q2
     - The outer level is measured once before CDR lock. From a start midway between symbols the
       outer threshold settles about 33 mV low and stays there.
     - slicer_threshold in mission
     - The outer levels are measured again after lock and before mission, one bank at a time
       while the other bank's error slicer drives the CDR.
     - logic bench with starting phases across all 64 codes
     - open (logic not built)
   * - Q3
     - Thresholds set at -20 C do not follow the CTLE's gain, which falls about 17 % at 105 C.
     - slicer_threshold over temperature
     - At bring-up the ratio of each data slicer's level code to the error slicer's is stored,
       and in mission the data thresholds follow the tracked error level through that ratio.
     - logic bench gain-drift case
     - open (logic not built)
   * - Q4
     - The 1:8 outputs change on a 250 MHz edge and the RTL captures on the same edge after its
       clock tree, so the registers can race the new word.
     - word integrity at the RTL boundary
     - The RTL captures the 144 bits on the opposite edge of the 250 MHz clock, with its input
       delays taken from demux8's measured output delays over the corners.
     - ``demux8`` prints the output delays at each corner; the flow constrains the RTL inputs
     - ``demux8`` prints the output delays (0.24 to 0.30 ns at tt, 0.17 to 0.42 ns over the
       corners); the capture edge and the input constraints wait for the logic and the flow
   * - Q5
     - The lane's energy ends at the 18 CMOS streams, so the 1:8s and their divider could push a
       met row over 10 pJ/bit.
     - energy
     - The lane adds the supply power of eighteen 1:8s and the shared divider, simulated at the
       same corner in a run of their own.
     - ``lane`` energy figure
     - built into ``lane`` (the 1:8s' power from ``des8_energy`` at the same corner, 12.8 mW at
       tt); no energy figure yet because the lane does not run
