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
     - table at four corners: ``sampling`` with the lane's power-up and the real loads on
       clkbuf, path delay at code 0 of 61.0, 73.6, 66.1 and 53.6 ps (tt, ss_hot, ss_cold,
       ff_cold), codes 16 to 48 within 0.1 to 2.2 ps of each other (``sampling``); the lane
       runs error-free at tt and ff_cold at the codes taken from the table and its own eye
       centre (25 and 23), while at ss_hot and ss_cold those codes (20 and 22) failed and the
       rising and falling steps' instants differ by 12.1 and 10.3 ps (``step_direction``), so
       open until the logic trains each corner; the clock wander after a quadrant change is
       open (``clock_settling``)
   * - R2
     - An emitter follower between CTLE2 and the preamplifiers leaves 0.22 V for a tail that
       needs 0.3 V at ss_cold, and an undegenerated tail reaches 1.6 V Vce at ff_cold.
     - eye and thresholds at ss_cold
     - CTLE2 has one output stage per bank driving the preamplifiers directly; tails are
       degenerated; Vce stays at or under 1.6 V.
     - ``fe`` bench printing each tail's smallest Vce and the largest Vce at ss_cold and ff_cold
     - met in ``fe`` at four corners: smallest tail Vce 0.33 V (CTLE1, ss_cold), largest
       Vce 1.58 V (CTLE2, ss_cold); the slicer tails reach 0.286 V (slave) and 0.296 V
       (master) at ss_cold (``fe`` with the slicer load) and 0.297 V (``slicer`` on clkbuf),
       under the 0.3 V aim (``slicer_tail_headroom`` in ``signoff/pending``)
   * - R3
     - Eighteen free-running divide-by-8s start in any of eight states, so error bits lose their
       symbol index and words are rotated stream by stream.
     - calibration and CDR on silicon
     - One shared CMOS divide-by-8 and one load strobe for all eighteen 1:8s; the error bits'
       symbol index is fixed.
     - ``demux8`` bench from two start states; the lane prints the error streams' symbol phase
     - ``demux8`` met at four corners (0 errors in 320 bits); in the lane at ff_cold e1 lands
       on its designed phase (4); elsewhere the one or two ones of each error stream in about
       140 symbols fit more than one phase, so the phase is open there (``lane``, schematic,
       four corners)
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
     - met in ``offset_search`` (logic bench on the model, analytic parameters): a1 +12 and
       a3 -9 mV, b1 -14 and b3 +0.6 mV with 1.5 mV of noise, every trim within one step of the
       true offset (ae 1.0 step, the others 0.6 or less); ``offset_range`` flags a2 at +40 mV
       and be at -36 mV with fault 5
   * - R6
     - The eye budget covered 127 symbols, not the 1e-12 statistical eye of the model.
     - model_ser, model_margin
     - The CTLE target is the statistical eye, with residual ISI beyond one UI near 3 %.
     - model bench at both ss corners
     - open: residual ISI 0.123 and 0.125 of the main cursor at ss_hot and ss_cold against
       the 3 % aim; ser_log10 -12.40 and -18.98 meet model_ser, but the margin does not
       (``model``, on the characterisation of the schematic at each corner, CTLE codes 5
       and 4)
   * - R7
     - DAC gain mismatch between slicers and quantisation push the worst threshold error to
       12 mV against 10.
     - slicer_threshold
     - Each outer data slicer measures its own level with its own DAC; a separate 0.5 mV trim
       DAC; DAC units from one shared bias.
     - slicers bench with mismatch; a logic case with DAC gains 5 % apart
     - logic case met in ``dac_gain`` (logic bench on the model): a1 0.95 and a3 1.05 against
       ae 1.0, b1 1.025 against be 0.975, every threshold within 1.82 mV of its target; the
       slicers bench is not built
   * - R8
     - Loop latency gives the bang-bang CDR a limit cycle that uses up the timing margin.
     - model_margin
     - Votes are summed and the code moves once every N words, N from D + 1 to 4.
     - model bench with the RTL latency; a logic case with D = 3
     - logic case met in ``latency`` (logic bench on the model): D = 3 with N = 4 set over APB
       reaches MISSION after 13,994 words, inside a 20,000 pclk cycle lock time-out, with no
       error in 8000 words. The model now runs the RTL's loop (D = 2, N = 3). On the analytic
       parameters both span 6 codes in lock with noise and jitter, and the RTL 4 without
       (``doc/failures/logic-cdr-code-spread.rst``). With the vote threshold of 8 the
       code spans 4 and 3 codes in lock at ss_hot and ss_cold (``model``, characterised
       parameters), and 1 and 2 codes without and with noise in ``cdr_histogram``
   * - R9
     - The aligner acts on an interpolator wrap, where nothing slipped.
     - PRBS in the logic bench
     - Superseded by Q1: the alignment is fixed after lock and a wrap is an ordinary step.
     - logic bench cases with lock near code 0 and near 32, and drift over 2 UI
     - met in ``drift`` (logic bench on the model): 2.5 UI one way, 5 back and 2.5 again after
       MISSION, 74 wraps each way through 63 and 0, alignment held, no error in 42,000 words;
       ``start_codes`` starts from all 64 codes. The lock sits near code 10 on these
       parameters, so a lock near 0 or 32 is crossed by the drift, not held
   * - R10
     - The sequencer and the register bus ran on the recovered word clock, so a clock path that
       never starts sets no fault code.
     - bring-up
     - pclk for the register block and sequencer, a word-clock-alive counter and synchronisers.
     - logic bench case with the word clock held; the Icarus reset test
     - met: ``word_clock`` (logic bench) reads fault 1 and the clock dead over APB after
       1,049,734 pclk cycles, within the bias wait and step time-out at their reset values;
       the reset test counts 0 unknown outputs of 442 (``logic``, Icarus); the flow is not
       built
   * - R11
     - An ESD up diode to vdd conducts, because the pad sits near 1.6 V.
     - front end
     - The up diode goes to vcc.
     - ``fe`` bench printing the pad diode current
     - met in ``fe`` at four corners (no diode within 0.53 V of forward bias); the lane's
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
     - met in ``drift`` (logic bench on the model), as R9
   * - Q2
     - The outer level is measured once before CDR lock. From a start midway between symbols the
       outer threshold settles about 33 mV low and stays there.
     - slicer_threshold in mission
     - The outer levels are measured again after lock and before mission, one bank at a time
       while the other bank's error slicer drives the CDR.
     - logic bench with starting phases across all 64 codes
     - met in ``start_codes`` (logic bench on the model): all 64 start codes reach MISSION
       with every threshold within 3.8 mV of target and no error in 1000 words, after a
       re-track before the measurement (``doc/failures/logic-stale-level-ratio.rst``); before
       it four start codes left a1 40 to 53 mV off
   * - Q3
     - Thresholds set at -20 C do not follow the CTLE's gain, which falls about 17 % at 105 C.
     - slicer_threshold over temperature
     - At bring-up the ratio of each data slicer's level code to the error slicer's is stored,
       and in mission the data thresholds follow the tracked error level through that ratio.
     - logic bench gain-drift case
     - met in ``gain_drift`` (logic bench on the model): the gain falls 17 % over 20,400 words
       in mission, ae and a3 fall to 0.83 of their codes, every threshold within 1.21 mV, no
       error in 24,400 words
   * - Q4
     - The 1:8 outputs change on a 250 MHz edge and the RTL captures on the same edge after its
       clock tree, so the registers can race the new word.
     - word integrity at the RTL boundary
     - The RTL captures the 144 bits on the opposite edge of the 250 MHz clock, with its input
       delays taken from demux8's measured output delays over the corners.
     - ``demux8`` prints the output delays at each corner; the flow constrains the RTL inputs
     - ``demux8`` prints the output delays (0.24 to 0.30 ns at tt, 0.17 to 0.42 ns over the
       corners); the RTL captures on the rising edge of ``clk250``, half a word from the 1:8's
       change after the falling edge, and the logic bench delivers its words so; the input
       constraints wait for the flow
   * - Q5
     - The lane's energy ends at the 18 CMOS streams, so the 1:8s and their divider could push a
       met row over 10 pJ/bit.
     - energy
     - The lane adds the supply power of eighteen 1:8s and the shared divider, simulated at the
       same corner in a run of their own.
     - ``lane`` energy figure
     - built into ``lane`` (the 1:8s' power from ``des8_energy`` at the same corner); 7.30
       pJ/bit at tt with 12.8 mW of it in the 1:8s (``lane``, schematic)

Review of the first transistor lane
-----------------------------------

A review of the landed netlists, benches and notes of the first lane, with whole-lane trials at
tt, added S1 to S8. S2, S3, S5 and S6 are the repairs that the typical lane does not need, and
they are open until the runs that cover them exist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - The whole-lane power-up died on its time step (``.tran 10p 40n 0 50p uic`` stopped at
       3.46 ns, vcc 1.82 V), not on the circuit.
     - every lane row
     - Power-up and data run in one transient under KLU with a 2 ps maximum step, chosen by a
       step study; no state is handed from one run to another.
     - ``lane`` at four corners; ``doc/failures/lane-operating-point.rst`` with the step study
     - fixed: the lane powers up and carries 140 symbols at tt, ss_hot, ss_cold and ff_cold
       with no convergence failure (``lane``, schematic, 42 simulated ns each)
   * - S2
     - With the reference on while vcc ramps, the latch tails saturate and the beta helper XQbh
       carries about 24 mA.
     - power-up safety
     - The reference follows vcc in the power-up sequence (``doc/blocks.rst``) and XQbh gets a
       1 kohm collector resistor (``doc/failures/bias-supply-order.rst``).
     - ``powerup`` with iref on from t = 0 and vcc ramped under it, held by the project row
       ``helper_current`` at ss_cold and ff_cold
     - fixed: the current through XQbh's collector resistor, which the standby follower
       shares, peaks at 0.964 and 1.085 mA (``powerup``, schematic, ss_cold, ff_cold, vdd at
       0; 0.951 and 1.065 mA with vdd at 1.14 V); during the ramp some HBTs pass 1.6 V Vce for
       a short time (up to 1.689 V, bias XQref), which is in ``signoff/pending`` as
       ``powerup_vce``
   * - S3
     - Bias and support HBTs (XQpi, XQbh, XQref, dmx2's ck2 pair) sit above the model's 1.6 V
       Vce at tt or ff_cold.
     - device-voltage budget
     - Collector resistors on XQref, XQbh and XQpi, the ck2 pair driven at level A with a
       collector resistor on its tail, XQdac measured (``doc/failures/bias-hbt-vce.rst``).
     - ``lane`` prints the largest Vce of its 1053 HBTs from the first symbol on, held by the
       project row ``hbt_vce`` at every corner
     - fixed: the largest Vce from the launch on is 1.45, 1.34, 1.36 and 1.58 V (``lane``,
       schematic, tt, ss_hot, ss_cold, ff_cold; clkbuf's XQpt, except CTLE1's XQn at
       ss_cold). With the launch moved to 12 ns XQbh reached 1.687 V at ff_cold, and a 12 kohm
       bleed on its collector (``doc/failures/bias-reference-off.rst``) brought it under. XQdac sits at 0.94 to 1.35 V and the ck2 pair's off device
       at 0.90 to 1.02 V
   * - S4
     - The PRBS run started with qbuf's centre tap at 0.70 V against 1.5 V, so no usable clock
       reached the interpolator.
     - prbs_typical
     - The bench clock sources follow the centre tap (T2), and the lane checks the clock.
     - ``lane`` prints the centre tap, the interpolator swing and the slicer clock swing at the
       launch and fails when the slicer clock is under 0.15 V
     - fixed: at the launch the tap is 1.508, 1.425, 1.313 and 1.616 V and the slicer clock
       swings 0.287, 0.306, 0.307 and 0.265 V (``lane``, schematic, tt, ss_hot, ss_cold,
       ff_cold)
   * - S5
     - Benches load blocks with stand-ins where the real next stage exists (CTLE2 into
       preamplifier stand-ins, des8_energy on an ideal clock).
     - model inputs, slicer headroom
     - Real slicers on CTLE2 in ``ctle`` and ``fe``, the slicer bench with clkbuf, des8_energy
       clocked by c2c.
     - those benches at four corners
     - fixed but for the slicer bench's clock-pair stand-ins (``slicer_corners``): ``ctle`` and
       ``fe`` load CTLE2 with the eight slicers, dacbias and clkbuf, which raises the peaking
       by about 0.5 dB at every code. ``ctle`` meets its rows at all four corners, and ``fe``
       runs at all four from zero supplies, as the lane starts. ``pulse`` takes the pulse
       responses through the 7 dB line at this load for every code at four corners. The slicer
       bench runs on clkbuf and a real divider at all four corners, with clock-pair stand-ins
       for the other seven slicers (seven real slicers need 401 nodesets at tt). des8_energy is
       clocked through the ck2 stage and c2c from zero supplies at all four corners (12.78,
       11.09, 11.10 and 14.53 mW, ``des8_energy``, schematic). ``rl`` loads CTLE2 with the
       slicer load too and finds the trim in one transient from zero supplies: codes 5, 11, 9
       and 2, Sdd11 -13.66, -12.79, -13.11 and -14.51 dB (``rl``, schematic, tt, ss_hot,
       ss_cold, ff_cold). What is open is in ``signoff/pending``
   * - S6
     - With vcc up and vdd down, vbn is clamped through the thin-oxide wells of pi_select.
     - power-sequence safety
     - The wells of XMsp and XMcp go to their own source, vbn
       (``doc/failures/clock-select-well.rst``).
     - ``powerup`` with vdd held at 0, printing vbn, XQbh's current and each block's vdd current
       over 100 uA
     - fixed: vbn 1.00 and 0.96 V with vcc up and vdd at 0, and no block over 100 uA from vdd
       after the vcc ramp (``powerup``, schematic, ss_cold, ff_cold); junctions to vss are not
       read on their own
   * - S7
     - The interpolator output stayed at vcc for 9 ns after the reference and its swing grew
       until 27 ns.
     - lane start-up, lock time on silicon
     - A start-up follower pulls the amplifier output ``m`` while the replica carries
       well under its target; the dominant-pole capacitor is 0.26 pF and the amplifier's PMOS
       mirror 30/0.5 um (``doc/failures/clock-pi-startup-current.rst``). The follower was a
       thick-oxide NMOS (XMk) and is now an HBT (XQk), which holds ``m`` one Vbe under vcc
       during a ramp (``doc/failures/powerup-vce.rst``).
     - ``clock`` prints the time from the reference to 90 % of the output swing at four
       corners (``make startup``; no row uses the clock bench, so CI does not run it);
       ``lane`` prints the interpolator swing at the launch
     - fixed: 4.16, 7.41, 2.28 and 3.28 ns from the reference to 90 % of the output swing
       (``clock``, schematic, tt, ss_cold, ff_cold, ss_hot, with XQk and the standby bias),
       against 4.28, 4.28, 4.28 and 3.53 ns with XMk and 7.0 to 12.7 ns in the first cut; the
       swing overshoots by 23.5 % at ss_cold, not traced yet (``doc/clock.rst``)
   * - S8
     - The DAC gate line vbdac needed about half a microsecond, so every threshold was off in
       the first lane trials.
     - prbs_typical, thresholds for the first microsecond
     - First a start-up follower that stopped when the unit diode carried its current
       (``doc/failures/slicer-dacbias-startup.rst``). Now the DAC units are 2.2/2.2 um, about a
       sixth of the gate, and ``dacbias`` holds ``vbdac`` with an always-on follower set by a
       replica loop and ``vbcas`` with an always-on pull-up buffer
       (``doc/failures/slicer-dac-gate-line.rst``).
     - ``dacbias`` at four corners (``make startup``; not in CI, as no row uses it); ``lane``
       prints each slicer's share of ones and fails when a bank's slicers are not clearly
       ordered
     - partly fixed: a slicer's threshold current within 1 % 8.1, 9.6, 10.8 and 9.8 ns after
       the reference (``dacbias``, schematic, tt, ss_hot, ss_cold, ff_cold) with the present
       units and follower, against 0.75 us at first and 27.0 to 32.9 ns with the
       first start-up; the aims left open are in ``dacbias_settle`` (``signoff/pending``)

Two more faults of the lane were found in its own waveforms while these were repaired. Each has
its note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - The sign shifter of ``thdac`` needed about 24 ns after vcc (150 ns after a code change),
       so every negative threshold started positive and the LSB was wrong on inner symbols.
     - prbs_typical, calibration steps
     - A stronger load on a small node, and two inverters driving the switch gates
       (``doc/failures/slicer-sign-shifter-start.rst``).
     - ``lane`` slicer shares; ``thdac`` at four corners
     - fixed
   * - L2
     - dmx1 read bank A on I4, which sits on the data transitions of the real slicer and decoder
       (23 ps against the 49 ps of the plan), so LSBs were lost on fixed symbols.
     - prbs_typical
     - Each bank is read on the divider phase 62.5 ps after its data changes: Q4 for bank A,
       I4 for bank B. dmx2 now puts bank B on the even phases of a word, so every word holds
       consecutive symbols (``doc/failures/cml-dmx1-bank-phase.rst``).
     - ``dmx`` at four corners with the real data timing; ``lane``
     - fixed

Review of the plan's work items
-------------------------------

A review of the plan as changed for the first lane's repairs, and of the work items that follow
it, added T1 to T5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - T1
     - CI's time is a serial chain per corner, and a fault on the lane would run that chain
       again.
     - CI landing
     - Faults aim at short benches (``gray_t3_inverted`` on the gray bench's ``gray_decode``
       row); the lane's minutes come from its measured cost; CI's budget is its critical path.
     - CI's measured time on a clean clone; ``lane`` prints ``cpu_s_per_bit``
     - partly: the lane costs 1.6 to 2.1 CPU-s a simulated bit (42 ns, about 45 CPU-minutes a
       corner), and the bench's limit is 150 minutes, because a second clean-clone run of the
       same commit ran the identical lane decks at about half that speed (30 of 42 ns at tt
       after 56 CPU-minutes) on a machine under outside load; CI's critical path is the build and tests
       (26 s), one corner's lane and the gray fault (7 s); the whole of ``.ci/run`` took 50.5
       minutes on a clean clone with an empty HOME on 8 cores, 50 of them the four lanes in
       parallel; with the launch at 12 ns (V3) it took 27.0 minutes, its critical path one
       corner's lane and then ``powerup`` (README, Commands); the characterisation of one
       corner takes 524 to 619 CPU-s in nine parallel decks (``characterise``,
       ``doc/characterisation.rst``), and the training is not built
   * - T2
     - The clock coupling capacitors cannot be settled by waiting (79 ns through qbuf's centre
       tap).
     - prbs_typical, sampling table
     - Bench clock sources whose mean level follows qbuf's centre tap as the lane powers up,
       taken from a power-up run of bias, qbuf and the front end at the same corner; the
       transmitter's common mode follows the termination's centre tap the same way.
     - ``lane`` prints the centre tap at the launch; the clock bench's start-up run
     - fixed: the lane's clock sources follow the tap from a 3 s power-up run of bias, qbuf and
       the front end, and the tap is within 0.01 V of its final value at the launch at tt
   * - T3
     - The sampling bench has no operating point at ss_cold and ff_cold, and loads clkbuf with
       stand-in pairs.
     - logic and model at ss_cold
     - The sampling bench at four corners with the lane's start-up method and real slicers.
     - ``sampling`` at four corners
     - fixed: the bench powers up as the lane does, with the eight slicers and the divider on
       clkbuf, and gives all four codes at all four corners (figures under R1); the clock
       crossing wanders 0.7 to 2.2 ps after the quadrant change (``clock_settling``)
   * - T4
     - The supply-order test of S2 used the safe order, so it could not fail.
     - S2 unverified
     - The S2 run with iref on from t = 0 and vcc ramped after it, vdd at 0 and at 1.14 V.
     - ``powerup`` at ss_cold and ff_cold, row ``helper_current``
     - fixed: see S2
   * - T5
     - The eye and CDR budgets leave almost no timing margin at 1e-12.
     - model_margin
     - Statistical-eye target 0.18 UI a side, limit cycle of 2 steps, margin at the lock point.
     - the model bench at both ss corners
     - open: the loop locks 0.144 and 0.192 UI from the statistical eye's centre, and the margin
       at the lock point is 0.028 and 0.004 UI at ss_hot and ss_cold (``model``, characterised
       parameters; ``rx:spec:model_margin``)

Review of the lane at typical
-----------------------------

A review of the landed lane at tt read its cells, benches and notes, worked the cases below by
hand, simulated V4 in a scratch deck and V6 in an AC run of the channel model. The figures in
the state column are from the schematic, each from the run it names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - V1
     - The lane's CTLE code over-equalised the channel: code 6 was taken for its outer level,
       with h1 of -0.117 to -0.167, and the behavioural CTLE's zero boosted 9.6 dB against a
       6.7 dB line.
     - blocks eye_width at the slow corners and prbs at ss_hot
     - The CTLE code of each corner is the one with the least residual ISI in that corner's
       pulse responses through the lane's channel; the behavioural CTLE's zero sits at
       2.9 GHz, a 7.4 dB boost against the 7.38 dB that the line with both dies loses at
       8 GHz above DC.
     - ``pulse`` at four corners; the behavioural lane; the lane at four corners at the
       chosen codes
     - fixed by hand: ``pulse`` chooses codes 5, 4, 4 and 5 (tt, ss_hot, ss_cold, ff_cold),
       and the lane at those codes gives 0 symbol errors at every corner, eyes of 74.3, 75.6,
       79.7 and 65.6 mV and 0.609, 0.563, 0.578 and 0.609 UI (``lane``, schematic, with the
       standby bias); the behavioural lane
       gives 0 errors, 81.7 mV and 0.64 UI; the codes are found by hand until the logic
       trains them (``lane_codes``)
   * - V2
     - The pulse responses came from a lumped stand-in line without the package, and h-1 read
       0.000 at every corner.
     - blocks model_agreement, model_margin
     - ``pulse`` runs through the lane's own transmitter and channel (``benches/include/
       link.spice``), from the lane's launch, and scores each code on h-1, h1 and h2.
     - ``pulse`` at four corners
     - fixed for the bench: at the chosen codes the largest of abs(h-1), abs(h1) and abs(h2)
       is 0.029 to 0.033 of the main cursor at the four corners (``pulse``); the model reads
       the whole responses (``doc/model.rst``) but has run on no corner's parameters yet
   * - V3
     - Every bench waited 30 ns for the DAC gate line.
     - blocks CI landing once the model joins
     - Cascoded DAC units of 2.2/2.2 um in place of 8/4 um, the trim DAC as its own cell, and
       ``vbdac`` driven by a follower loop; the lane, ``fe``, ``pulse`` and ``sampling`` launch
       or take their first trial at 12 ns.
     - ``dacbias`` at four corners; ``lane`` prints the threshold-current error at the first
       compared symbol, its simulated length and CPU time
     - partly: a threshold current comes within 1 % 8.1 to 10.8 ns after the reference
       (``dacbias``); the lane simulates 24.1 ns in 677, 643, 784 and 806 CPU-s (tt,
       ss_hot, ss_cold, ff_cold), and the error slicer's threshold current is 1.18, 0.76,
       0.54 and 0.64 % low at the first compared symbol, from a slow rise of ``vbdac``
       between 14 and 24 ns (``lane``); CI took 27.1 minutes on
       8 cores with nothing else running and 35.7 minutes under a load near 12, about 90
       minutes by its CPU time on 2 (README, Commands)
   * - V4
     - ``vbdac`` was soft in operation: one slicer's code step from 64 to 127 moved another
       slicer's DAC current by 3.3 % at its peak and 0.6 % 0.9 us later.
     - risk to slicer_threshold and calibration time
     - ``vbdac`` is driven by a follower loop and ``vbcas`` by a buffer, both always on.
     - ``dacbias`` with one slicer's code stepped from 64 to 127
     - open: another slicer's DAC current moves 3.6 to 4.8 % for about 0.15 ns and about 2 %
       for 2 ns, and is back within 0.1 % in 7.3 to 8.9 ns (``dacbias``, four corners),
       against the 0.5 % aimed for (``dacbias_code_step``)
   * - V5
     - With vcc up and the reference off, follower sinks sit above 1.6 V Vce.
     - risk (device voltage in a power-up state)
     - A standby bias in ``bias`` holds vbn at 42 to 75 % of its level without the reference
       (a trickle into vbn cannot give ss_cold enough without taking over ff_cold); diodes and
       bleeds take Vce off the sinks and followers on vbn; a reference-off case of
       ``powerup`` under the project row ``refoff_vce``
       (``doc/failures/bias-reference-off.rst``).
     - ``powerup``, refoff case, at ss_cold and ff_cold
     - open: 1.666 V (pi_core XQlt, at the end of the ramp) at ss_cold and 1.619 V (clkbuf
       XQpt, with the clocks running) at ff_cold, against 2.63 V and 41 HBTs over 1.6 V before
       the fix (``powerup``, schematic; ``rx:spec:refoff_vce``)
   * - V6
     - The channel met 7 dB at 8 GHz only with both dies' 200 fF counted as its loss; alone
       it was 6.44 dB.
     - eased the test condition of every lane row
     - The board is 177 mm, so the channel alone loses 7.0 dB at 8 GHz; the dies'
       capacitance stays in the transmitter and ``pad_esd``.
     - ``channel`` prints the loss alone and with the dies; the lane at four corners on it
     - fixed: 6.998 dB alone and 7.671 dB with both dies at 8 GHz (``channel``, model); the
       lane runs on the 177 mm board at every corner (figures under V1)

Faults found in the landed logic and front end
----------------------------------------------

Faults found after these reviews in the landed design. Each has its note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - W1
     - rx_logic drove each slicer's sign pin high for a negative code, against the slicer.
     - prbs, slicer_threshold
     - The pin is high for a positive code (``doc/failures/logic-slicer-sign-pins.rst``).
     - ``logic``, ``slicer_override`` and ``bring_up``
     - fixed
   * - W2
     - With ``cal`` set, 94 % of the far end's data reached the slicers, so offset
       calibration trimmed wrongly.
     - slicer_threshold, prbs
     - ``cal`` steers CTLE1's tails off its input pair; at most 2.47 % passes
       (``doc/failures/frontend-cal-short.rst``).
     - ``ctle`` (``cal_share_pct``), ``logic``, ``cal_far_end``
     - fixed
   * - W3
     - The prbs row was reported met at hand-found codes. At the codes the logic finds, the lane
       fails at ss_hot, ss_cold and ff_cold.
     - prbs
     - The row is reported open (``lane_codes`` in ``signoff/pending``).
     - ``lane``, once it runs at the logic's codes
     - open
