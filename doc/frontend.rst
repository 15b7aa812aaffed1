Front end
=========

The front end takes the line at the pads and delivers the equalised PAM4 signal to the
slicer preamplifiers of both banks. It is four cells: ``pad_esd`` (one per pad), ``term``,
``ctle1`` and ``ctle2``. Every figure below is from the schematic with estimated wire and
pad loads.

Design
------

Pad and ESD
~~~~~~~~~~~

Each pad carries ``diodevdd_2kv`` to vcc and ``diodevss_2kv`` to vss. The up diode goes to
vcc because the pad rests at 0.69 vcc, above vdd. The kit's bondpad model is empty, so the
pad itself is an estimated 80 fF (``cparasitic``): an 80 um square on the two top metals with
no lower metal under it, plus the short route to the diodes. The two diodes add about
46 fF at the pad bias, so pad and ESD come to about 126 fF a side. The cell also carries
8 fF for the estimated 50 um of wire from the pad to the termination and CTLE1.

Termination
~~~~~~~~~~~

Two 58.75 ohm rppd legs run from the pads to a centre tap, which a 1.94/4.31 kohm divider
from vcc holds at 0.69 vcc (1.73 V at tt), decoupled by 1.35 pF to vcc. The divider draws
0.4 mA so that the CTLE1 base current moves the tap by a few mV only. The decoupling returns
to vcc rather than vss, so the tap follows vcc as it ramps at power-up and the CTLE1 input
pair does not sit with its collectors near vcc and its emitters near ground
(``doc/failures/powerup-vce.rst``).

The trim adds four thick-oxide PMOS switches straight across the pads, binary weighted in
conductance (2.25, 4.5, 9 and 18 um). Code 0 opens every switch and gives the highest
resistance, 117 ohm differential at tt. Each code step adds about 0.27 mS, down to 79 ohm
at code 15, which is +17.5 % to -20 % of 100 ohm at tt with steps of 1.8 to 3.7 ohm. The
switches have no resistor in series, because a resistor would need two to three times the
switch width and its capacitance at the pads. Their wells sit on the centre tap, which
lowers the threshold by about a third. The pads swing at most 0.25 V above the tap, so the
well junctions stay off. The step size follows the PMOS corner, which the tester's search
absorbs (see the table of results).

``cal`` does not touch the termination. It steers CTLE1 instead (see CTLE below), so the pads
keep their resistance and return loss while the slicers see no data, whatever the far end
sends.

Every switch has its own level shifter from the 1.2 V code to 0 V and vcc (a thin-oxide
inverter on vdd, two thick-oxide NMOS and a cross-coupled thick-oxide PMOS pair). The
shifters draw no static current.

CTLE
~~~~

Both stages are emitter-degenerated HBT pairs with split tails from ``vbn``, so the
degeneration carries only signal current. The emitters sit at 0.5 to 1.1 V over the
corners, so every switch in the emitter networks is a thick-oxide NMOS with its gate at
vcc or ground from its own level shifter. A thin-oxide switch would see more than 1.32 V
from gate to source when on.

- CTLE1 has 3 mA tails, Nx=2 pairs and 85 ohm loads under a common 49 ohm resistor. The
  common resistor takes half of the 0.55 V drop, so the degeneration for a given gain is
  small against the 40 fF of tail capacitance at each emitter.
- CTLE2 has one output stage per bank. Each bank has its own 140 ohm loads and its own Nx=2
  pair, and the two pairs share the emitters, the degeneration and the 5 mA tails. Each
  output drives its four preamplifiers directly. The 0.35 V load drop sets the slicer input
  common mode.

Each stage carries the estimated wire load of its outputs, 8 fF a side in CTLE1 for 50 um to
CTLE2 and 22 fF a side in CTLE2 for 150 um to the four preamplifiers of each bank, so the lane
and the benches see the same loads.

The code sets both stages alike. Each code bit removes a degeneration leg (low codes have
the lowest degeneration and the highest DC gain) and adds a binary-weighted emitter
capacitor (CTLE1 4, 8 and 16 fF, CTLE2 9.5, 19 and 38 fF). Each capacitor is split in two
halves around its switch, and 10 kohm resistors hold the switch nodes at ground. With
eq2 set, CTLE1 also switches in a low-frequency shelf (100 fF through about 2 kohm), which
lifts the gain by about 1.5 dB near 1 GHz against the slow part of the channel loss.

Calibration
~~~~~~~~~~~

With ``cal`` set, four Nx=1 HBTs on the CTLE1 emitter nodes take the tails from the input
pair. Each emitter node has one to each output, so each output carries its usual 3 mA and
what the input pair's capacitance couples into the emitters splits evenly between the
outputs. A divider of ``rhigh`` resistors, switched by a thick-oxide PMOS from its own level
shifter, lifts the four bases to 0.86 to 0.90 vcc, 0.41 to 0.54 V above the input pair's bases, and a
0.6 pF capacitor holds them at 8 GHz. Out of ``cal`` the bases sit at 0.2 vcc, below the
emitters, and the devices add only their junction capacitance to the CTLE1 outputs. With
``cal`` set at most 2.47 % of the data at the pads reaches the slicer inputs between 0.1
and 8 GHz (2.12, 2.47, 2.33 and 1.84 % at tt, ss_hot, ss_cold and ff_cold, each largest at
8 GHz; ``ctle``, schematic).

Drops and common modes
~~~~~~~~~~~~~~~~~~~~~~

The input common mode, the CTLE1 drop and the peaking at code 7 were set together, because
800 mVppd straight into the pads at code 7 drives 0.5 to 0.6 Vpp at each stage output:

- the CTLE1 tails need 0.3 V at ss_cold, so the centre tap is at 0.69 vcc rather than 0.67;
- a lower CTLE1 output lowers the CTLE2 emitters and raises the CTLE2 Vce, while a higher
  one forward-biases the CTLE1 collectors, and 0.55 V balances the two;
- code 7 peaks about 10 dB at the slow corners, not more (10.10 and 10.43 dB at ss_hot and ss_cold with the slicer load).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
   * - pad_esd
     - pad, vcc, vss
   * - term
     - inp, inn (pads and CTLE1 input), t0 to t3 (trim, t3 MSB), vcc, vdd, vss
   * - ctle1
     - inp, inn, outp, outn, eq0 to eq2, cal, vbn, vcc, vdd, vss
   * - ctle2
     - inp, inn, oap, oan (bank A), obp, obn (bank B), eq0 to eq2, vbn, vcc, vdd, vss

Code inputs are 1.2 V CMOS levels, static. Neither stage inverts.

.. list-table::
   :header-rows: 1

   * - Node
     - Common mode
     - Signal
   * - pads, CTLE1 input
     - 0.69 vcc (1.73 V at tt)
     - 800 mVppd PAM4 at most
   * - CTLE1 output
     - vcc - 0.55 V
     - up to 0.6 Vpp a side at code 7 without a channel
   * - CTLE2 outputs
     - vcc - 0.35 V (vcc - 0.32 to 0.38 V over the corners)
     - outer level 127 mV (ff_cold) to 167 mV (ss_cold) differential through the channel at
       the chosen code

Loads
~~~~~

Each CTLE2 output drives the four slicers of its bank (``slicer`` with its two ``thdac``). The
benches load it this way, with ``dacbias`` on the ``ibdac`` sink of ``bias`` and the slicer
clock from ``clkbuf``. Bank B takes the clock pair swapped, as in the lane. The threshold
codes are the lane's tt codes (-38, 0, +38 and +47 steps in each bank) and the offset trim
codes are 0. The wire loads are in the cells (see the design above).

Testbenches
-----------

The four front-end benches share their circuit through three includes under
``benches/include/``, so no bench carries a copy of its own.

.. list-table::
   :header-rows: 1

   * - Include
     - Holds
     - Used by
   * - ``frontend.spice``
     - ``bias`` and ``dacbias`` on the reference, both pads, ``term``, ``ctle1``, ``ctle2``,
       ``clkbuf`` and the eight slicers with their threshold codes
     - ``ctle``, ``fe``, ``pulse``, ``rl``
   * - ``link.spice``
     - the lane's transmitter and channel from ``benches/models/``, the transmitter's common
       mode and the launch time
     - ``fe``, ``pulse``

Each include is a fragment of the deck's top level, joined to the bench by net names that its
first comment lists. The bench brings the supplies, the reference, the codes and the clkbuf
input, and with ``link.spice`` the transmitter sources and the join from the channel's end to
the pads. The instances are not wrapped in a subcircuit, because ngspice renames the vdd and
vcc pins of a subcircuit three levels down after the corner's parameters of those names, as
the lane bench found. A deck bench reads an include as
``.include $ROOT/benches/include/frontend.spice``. In a run, signoff puts the project's root
for ``$ROOT`` and writes the file's text into the run's deck, an include inside it too, as a
short ``signoff sim`` run showed. ``pulse`` writes its decks in Python and puts the root in
itself.

The transmitter's common mode is a copy of the termination's centre-tap divider, two rppd
resistors as in ``term`` behind a unity voltage source, so the channel's 100 nF coupling
capacitors carry almost no charge. A copy of the tap itself locked the tap low for tens of
nanoseconds through the channel's delay (``doc/failures/frontend-link-tap.rst``).

The launch is the parameter ``launch`` of ``link.spice``, the start of the first symbol's
ramp at the transmitter. ``fe`` uses it directly and ``pulse`` reads it from the file, so the
two move together. It waits for ``vbdac``, which sets the slicer DAC currents and so the
preamplifier currents and input capacitance. With the reworked DAC gate line a threshold
current comes within 1 % 8.1 to 10.8 ns after the reference (``dacbias``, ``doc/slicer.rst``),
and the launch is at 12 ns. At tt, over the last 0.25 ns before it, ``vbdac`` is 0.96 % and the
error slicer's preamplifier current 0.86 % from their values at the end of the run, 20 ns
later (``fe``, schematic, tt). Before the rework the launch was at 30 ns.

- ``rl`` (``benches/rl.sh``) powers up from zero supplies and, in one transient, steps the 16
  trim codes with +/-1 mA between the pads, 16 ns a code. It takes the code whose DC
  resistance is nearest 100 ohm. A second transient powers up at that code with a floating
  100 ohm port on the pads that carries sixteen sines of 10 mV, 0.5 to 8 GHz, and takes Sdd11
  from the pad voltage and port current at each sine, over 2 ns at code 7 and then at code 0.
  It prints ``sdd11_db`` (worst), ``trim_code`` and ``rdiff_ohm``. The first reading of a code
  waits 9.7 ns, because a trim leg takes about 10 ns to turn on at the slow corners
  (``doc/failures/frontend-rl-trim-search.rst``). Neither run needs an operating point.
- ``ctle`` (``benches/ctle.sh``) drives the pads from a floating 100 ohm source and takes the
  gain from the pads to the bank A slicer input, so that the pad capacitance is not counted as
  CTLE roll-off. Three transients from zero supplies run at once. The first steps the source
  by 20 mV and takes the settled gain 50 to 60 ns later, at code 7 and then code 0, because
  self-heating moves the gain for tens of ns. The second takes the gain of an 8 GHz sine at
  both codes, and the peaking is the ratio of the two. The third runs at the lane's CTLE code
  (4 at the slow corners, 5 at the others) with eleven sines from 0.1 to 8 GHz, first with
  ``cal`` clear and then with it set, and prints the largest ratio of the two gains as
  ``cal_share_pct``. The noise runs (``benches/ctle_noise.sp``) need Newton's operating
  point. Noise is the differential output noise of bank A integrated from 10 MHz to 16 GHz,
  worst of codes 0 and 7, with the source resistance noisy, and the slicer noise is included.
  The clkbuf input is held static from 50 ohm with ckp low, so the bank A master latches
  track and the bank B master latches hold. The termination is at code 5, the code found at
  tt, in ``ctle`` and ``fe``. ngspice's AC runs give the self-heating of the HBTs the wrong
  sign, so the former AC deck read the gain at 10 MHz 0.3 to 0.7 dB low
  (``doc/failures/frontend-cal-short.rst``).
- ``fe`` powers up from zero supplies as the lane does (vdd, then vcc, then the reference) in
  one transient with ``uic``, because with the slicer load no operating point converges at
  every corner (``doc/failures/frontend-slicer-load-op.rst``). A PAM4 pattern of holds of six
  symbols and a stretch of one-symbol toggles, 77 symbols at 800 mVppd into a matched load,
  comes from the bench transmitter. The first run starts at the launch and goes through the
  lane's channel at the CTLE code chosen for the corner (see the results), and gives the
  level at the slicer input. The deck takes code 4 where vcc is 2.375 V, at both slow
  corners, and code 5 elsewhere. 6.4 ns after the launch the channel is switched out and a
  direct path from a second transmitter in, and the code steps to 7 0.1 ns later. The direct
  run starts 8.6 ns after that step, 15 ns after the launch, because the code level shifters
  take up to 8 ns to turn a switch on (``doc/failures/frontend-code-settling.rst``), and
  gives the device voltages, the linearity and the currents. Levels are averages over the
  fifth symbol of each hold, so they include the latch kickback. The supply currents of
  ``term``, ``ctle1`` and ``ctle2`` are read through ``.probe`` at their vcc pins. Zero-volt
  sources in those supply lines of the include sent the operating point of ``ctle`` at ss_hot
  from dynamic gmin stepping into a failure, so only ``fe`` inserts them.
- In ``fe`` the slicers are clocked at 8 GHz from 4 ns on. clkbuf is driven from 50 ohm a
  side at the interpolator output level (0.3 V swing, 20 ps edges). Its input crosses at the
  main cursor of the chosen code at the bank A slicer input (``pulse``: 1351 ps after the
  launch at code 5 and 1357 ps at code 4, from the runs with the launch at 30 ns) and at
  whole symbols from it, so both banks switch near the eye centre of the channel run, and the
  direct run's symbols are placed so that their middle at the pads meets the same crossings.
  The direct run also gives the smallest tail Vce of the slicers (preamplifier, master and
  slave latch, over all eight) and the clock swing at the slicers. ``fe`` prints ``vbdac``
  over the last 0.25 ns before the launch and the preamplifier current of the bank A error
  slicer there against the end of the run (``preamp_current_at_launch_pct``).
- ``pulse`` is a command bench (``benches/pulse.sh``, ``python/alster/pulse.py``). It writes
  one deck a CTLE code, 0 to 7, with the code pins tied from the start, and runs them in
  parallel, at most ``PULSE_JOBS`` at once (or ``--jobs``; one a code when neither is given).
  Each deck powers up as ``fe`` does and sends one symbol at the outer level (+0.4 V a side
  at the source, 400 mV at a matched load, from a zero baseline, with 25 ps ramps) at the
  launch through the transmitter and the channel of ``link.spice``. The termination is at the
  trim code that ``rl`` finds at the corner (5, 11, 9 and 2 at tt, ss_hot, ss_cold and
  ff_cold), and clkbuf is held as in ``ctle``, so no clock kickback adds to the response.
  Each deck runs to 4.5 ns after the launch with KLU and a 2 ps maximum step. The Python code
  resamples the differential slicer inputs of both banks at 1 ps from the launch, takes away
  their mean over the first nanosecond after the launch, before the pulse arrives, and writes
  them to ``pulse_cN.txt`` in the run folder (columns ``time_s``, ``bank_a_v``,
  ``bank_b_v``), for the model. The main cursor is the peak at bank A, and the other cursors
  are taken at whole symbols from it. It prints ``pulse_cN_main_mv``, ``pulse_cN_main_ps``
  (the main cursor's time after the launch), ``pulse_cN_hm1``, ``pulse_cN_h1`` to
  ``pulse_cN_h4``, ``pulse_cN_sim_ns`` and ``pulse_cN_cpu_s`` for each code N, and
  ``ctle_code``, the code chosen on the residual ISI (see the results). For each deck it also
  reports ``vbdac`` at the main cursor and at the end, the centre tap and the transmitter's
  common mode at the launch, and how far the CTLE code gates still are from their final
  levels there. A deck that fails or stops short, an output that is missing or garbled, or a
  response whose largest excursion is negative fails the bench. ``tests/test_pulse.py`` holds
  the arithmetic to known pulses.

A step study on one ``pulse`` deck (code 5, tt, launch at 8 ns, former slicer DACs,
schematic) gave the main cursor, h1 and the cost below. The 2 ps step is kept.

============  =========  ======  =======
Step          main (mV)  h1      CPU (s)
============  =========  ======  =======
1 ps          141.7      -0.081  202
2 ps          141.6      -0.083  93
5 ps          140.0      -0.086  80
============  =========  ======  =======

Results
-------

Figures are from the schematic, each from ``signoff sim signoff/rx.toml BENCH --corner CORNER``
at the corner of its column. The Sdd11, trim and capacitance rows come from ``rl``, the
peaking and noise rows from ``ctle``, the code from ``pulse`` and the rest from ``fe``, all
with the slicer load and the wire loads in the cells. ``fe``, ``rl`` and the peaking of ``ctle`` come from
transients that start from zero supplies at every corner. All figures are with the reworked
slicer DACs, and those of ``fe`` and ``pulse`` with the launch at 12 ns. ``ctle`` and ``rl``
hold every slicer at threshold code 0, because with the lane's codes the operating point of
the noise runs does not converge at tt, ss_hot or ss_cold
(``doc/failures/frontend-op-slicer-dacs.rst``). The Sdd11, trim code, capacitance, peaking and
noise rows are from the circuit with the ``cal`` steering in ``ctle1``, the other rows from the
circuit before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Sdd11 worst to 8 GHz after trim (dB)
     - -13.9
     - -13.0
     - -13.3
     - -14.7
   * - trim code, DC resistance (ohm)
     - 5, 100.9
     - 11, 100.3
     - 9, 100.0
     - 2, 99.5
   * - trim range, code 0 to 15 (ohm)
     - 117 to 79
     - 128 to 93
     - 127 to 88
     - 107 to 67
   * - capacitance a side at 8 GHz (fF)
     - 163
     - 182
     - 176
     - 149
   * - peaking at code 0 (dB)
     - 0.34
     - -0.28
     - 0.19
     - 0.12
   * - peaking at code 7 (dB)
     - 9.05
     - 10.10
     - 10.43
     - 7.85
   * - noise to 16 GHz (mV rms)
     - 0.83
     - 0.92
     - 0.82
     - 0.77
   * - CTLE code chosen on the pulse responses
     - 5
     - 4
     - 4
     - 5
   * - outer level through the channel at that code (mV)
     - 133.6
     - 155.9
     - 167.3
     - 126.7
   * - level mismatch ratio, channel at that code
     - 0.994
     - 0.988
     - 0.985
     - 0.971
   * - level mismatch ratio, direct, code 7
     - 0.962
     - 0.960
     - 0.956
     - 0.971
   * - slicer common mode below vcc (V)
     - 0.348
     - 0.378
     - 0.377
     - 0.319
   * - smallest tail Vce, CTLE1 / CTLE2 (V)
     - 0.50 / 0.77
     - 0.43 / 0.63
     - 0.34 / 0.52
     - 0.59 / 0.94
   * - largest Vce, CTLE1 / CTLE2 (V)
     - 1.42 / 1.43
     - 1.30 / 1.42
     - 1.41 / 1.54
     - 1.51 / 1.40
   * - largest forward Vbc, CTLE1 / CTLE2 (V)
     - 0.11 / 0.16
     - 0.23 / 0.15
     - 0.23 / 0.18
     - 0.00 / 0.14
   * - smallest slicer tail Vce, preamplifier / master / slave (V)
     - 1.13 / 0.54 / 0.53
     - 1.02 / 0.49 / 0.48
     - 0.90 / 0.30 / 0.29
     - 1.27 / 0.64 / 0.63
   * - slicer clock swing, single-ended (V)
     - 0.29
     - 0.30
     - 0.31
     - 0.27
   * - vbdac before the launch, at the end of the run (V)
     - 0.911, 0.920
     - 0.920, 0.942
     - 0.968, 0.982
     - 0.878, 0.881
   * - bank A error slicer's preamplifier current before the launch against the end (%)
     - +0.9
     - +2.8
     - -1.8
     - -0.3
   * - ESD diode conduction
     - none
     - none
     - none
     - none

No ESD diode comes closer than 0.52 V to forward bias in either run of ``fe`` at any corner.
The capacitance a side is taken from the differential admittance at 8 GHz with the pads, ESD
and 8 fF of wire included.

The direct run's level mismatch
ratio reads 0.962 at tt against 0.970 in the former deck, which ran the direct run first with
code 7 from the start. A scratch copy of the new deck with code 7 held from the start also
gave 0.962 at tt, so the code step is not the cause; the difference was not traced further. The former deck with only the centre-tap
capacitor moved to vcc gave the figures of the former table at tt (``fe`` and ``rl``).

At the launch at 12 ns ``vbdac`` is 0.4 to 2.3 % under its value at the end of the run, most
at ss_hot, and the error slicer's preamplifier current within 2.8 % of it. With the former
DAC gate line and the launch at 30 ns the same figures were 1.3 to 3.7 % and 5 to 14 % under.
The end of the run falls in the direct run, so the preamplifier current there carries the
data's large swing.

Peaking at each code from the former AC deck, before the ``cal`` steering (dB, gain at 8 GHz
over gain at 10 MHz, pads to slicer input; ngspice's AC reads the gain at 10 MHz 0.3 to
0.7 dB low, see above):

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.98
     - 1.55
     - 2.27
     - 3.15
     - 4.71
     - 5.95
     - 7.45
     - 9.23
   * - ss_hot
     - 1.15
     - 1.91
     - 2.82
     - 3.87
     - 5.43
     - 6.80
     - 8.38
     - 10.19
   * - ss_cold
     - 0.99
     - 1.71
     - 2.59
     - 3.65
     - 5.34
     - 6.80
     - 8.52
     - 10.56
   * - DC gain at tt (dB)
     - -3.4
     - -4.3
     - -5.2
     - -6.3
     - -7.5
     - -8.8
     - -10.2
     - -11.9

Pulse responses through the lane's channel at the slicer load (``pulse``, schematic, each at
the corner of its rows, launch at 12 ns, trim at the corner's code). The main cursor is the
peak of the bank A slicer input for one symbol of 400 mV at a matched load, with its time
after the launch. The other cursors are relative to it. The last column is the largest of
\|h-1\|, \|h1\| and \|h2\|. The model reads the whole responses that the bench writes.

============  =========  =========  =====  ======  =====  =====  ======  =======
Corner, code  main (mV)  time (ps)  h-1    h1      h2     h3     h4      largest
============  =========  =========  =====  ======  =====  =====  ======  =======
tt, 0         183.0      1372       0.035  0.186   0.070  0.037  0.028   0.186
tt, 1         168.2      1370       0.026  0.169   0.068  0.036  0.028   0.169
tt, 2         154.5      1368       0.019  0.145   0.063  0.034  0.027   0.145
tt, 3         141.0      1364       0.008  0.114   0.061  0.034  0.025   0.114
tt, 4         140.8      1356       0.000  0.057   0.035  0.021  0.004   0.057
tt, 5         132.7      1350       0.000  -0.030  0.028  0.021  -0.001  0.030
tt, 6         127.1      1348       0.000  -0.132  0.018  0.018  -0.004  0.132
tt, 7         122.3      1346       0.000  -0.248  0.012  0.014  -0.006  0.248
ss_hot, 0     165.2      1372       0.027  0.185   0.070  0.037  0.028   0.185
ss_hot, 1     154.8      1370       0.019  0.156   0.066  0.036  0.027   0.156
ss_hot, 2     145.3      1368       0.013  0.118   0.059  0.034  0.025   0.118
ss_hot, 3     136.7      1362       0.003  0.067   0.055  0.037  0.021   0.067
ss_hot, 4     138.6      1358       0.001  0.007   0.033  0.023  0.005   0.033
ss_hot, 5     133.5      1354       0.000  -0.080  0.025  0.022  0.001   0.080
ss_hot, 6     130.0      1352       0.000  -0.179  0.017  0.018  -0.002  0.179
ss_hot, 7     127.0      1350       0.000  -0.286  0.013  0.016  -0.003  0.286
ss_cold, 0    185.1      1372       0.030  0.191   0.071  0.038  0.029   0.191
ss_cold, 1    171.3      1370       0.022  0.166   0.068  0.037  0.028   0.166
ss_cold, 2    158.5      1368       0.016  0.133   0.062  0.034  0.026   0.133
ss_cold, 3    146.5      1362       0.004  0.087   0.058  0.037  0.023   0.087
ss_cold, 4    148.4      1356       0.000  0.022   0.031  0.021  0.002   0.031
ss_cold, 5    141.8      1352       0.000  -0.076  0.023  0.020  -0.001  0.076
ss_cold, 6    137.3      1350       0.000  -0.185  0.013  0.016  -0.005  0.185
ss_cold, 7    133.7      1348       0.000  -0.307  0.009  0.013  -0.006  0.307
ff_cold, 0    190.4      1370       0.029  0.193   0.072  0.038  0.028   0.193
ff_cold, 1    172.9      1370       0.033  0.173   0.069  0.036  0.028   0.173
ff_cold, 2    156.8      1368       0.025  0.158   0.066  0.035  0.028   0.158
ff_cold, 3    140.3      1366       0.018  0.138   0.064  0.033  0.028   0.138
ff_cold, 4    137.5      1362       0.007  0.094   0.033  0.012  0.010   0.094
ff_cold, 5    125.5      1350       0.000  0.026   0.029  0.021  0.000   0.029
ff_cold, 6    117.7      1346       0.000  -0.072  0.020  0.018  -0.004  0.072
ff_cold, 7    110.9      1342       0.000  -0.190  0.012  0.013  -0.005  0.190
============  =========  =========  =====  ======  =====  =====  ======  =======

Each corner's CTLE code is the one with the smallest largest of \|h-1\|, \|h1\| and \|h2\|,
which ``pulse`` prints as ``ctle_code``: 5 at tt (0.030, against 0.057 at code 4), 4 at ss_hot
(0.033, against 0.067 at code 3 and 0.080 at code 5), 4 at ss_cold (0.031, against 0.076 at
code 5) and 5 at ff_cold (0.029, against 0.072 at code 6). The runs with the launch at 30 ns
and the former DACs chose the same codes, and their cursors differ by at most 2.1 mV in the
main cursor and 0.004 in the others. Through the lumped stand-in line code 5 had the smallest
h1 at every corner. Through the channel model code 5 over-equalises both slow corners (h1 of
-0.080 and -0.076), and codes 6 and 7 over-equalise every corner.

The peak comes 1342 to 1372 ps after the launch, against 1370 ps for the channel alone at the
pads, because the peaking moves it onto the leading edge. From the chosen code up the
response rises from 1 % of the main cursor to its peak in less than one UI (47 to 53 ps at the
chosen codes), so h-1, one UI before the peak, falls before the pulse arrives and reads under
0.002. In the written responses at the chosen codes, h-1 and h1 are equal 13 to 21 ps after
the peak, at 0.029 to 0.060 of the response there, which is where a Mueller-Muller loop
settles. The cursors from h2 to h44 add up to 12 to 14 % of the main cursor at the chosen
codes. Bank B follows bank A within 0.1 %. At the launch the CTLE code gates are within 47 mV
of their final levels at every corner.

Each ``pulse`` deck took 1.9 to 3.2 CPU-minutes for 16.5 simulated ns, and the eight decks of
a corner 19 to 23 CPU-minutes (1128 to 1356 CPU-s); with the launch at 30 ns they took 40 to 48.
A run of ``fe`` took 6 to 7 CPU-minutes (347 to 426 CPU-s), ``rl`` 5 to 6 (300 to 369 CPU-s)
and ``ctle`` 17 to 300 CPU-s, the last two before the DAC rework.

Currents
--------

.. list-table::
   :header-rows: 1

   * - Cell
     - vcc at tt (mA)
     - vdd
   * - term
     - 0.40 (divider)
     - leakage only
   * - ctle1
     - 5.99
     - leakage only
   * - ctle2
     - 9.97
     - leakage only

The CTLE with both outputs and the termination draw 16.4 mA, 41 mW at tt, averaged over the
direct run of ``fe`` (schematic, tt), read at the vcc pins of the three cells.

Open points
-----------

- The pad capacitance is an estimate.
- The noise runs of ``ctle`` still need Newton's operating point, which converges at the four
  corners only from nodesets at the held latches' balance point
  (``doc/failures/frontend-cal-short.rst``).
- ``fe`` and ``pulse`` start from zero supplies and launch at 12 ns, when ``vbdac`` is within
  1 % at tt but 2.3 % low at ss_hot. ``pulse`` costs 19 to 23 CPU-minutes a corner, against
  the 10 CPU-minutes planned for characterising and training a corner. Of each deck's 16.5
  simulated ns, 12 come before the launch. The characterisation's pulse decks are the same
  decks, codes 3 to 6, because a Newton operating point of them converges or fails by chance
  (``doc/characterisation.rst``).
- The slicer master and slave tails fall to 0.296 and 0.286 V Vce at ss_cold (``fe``), under
  the 0.3 V to which a tail holds its current.
- The cursors from h2 on add up to 12 to 14 % of the main cursor at the chosen codes (written
  responses of ``pulse``), so the shelf does not yet take out the slow part of the channel
  loss.
- The trim switches sit on the pads with no series resistor, so their drain junctions see
  the ESD stress behind the primary diodes.
- Code 7 peaks 7.85 dB at ff_cold, where the peaking is not held.
- The outer level through the channel at the chosen code is 127 to 167 mV, inside the range
  of 100 to 250 mV but under the 150 mV aimed for at tt and ff_cold. Raising it needs more
  CTLE2 gain, which the CTLE2 Vce at ss_cold (1.54 V) has little room for.
