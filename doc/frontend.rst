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
46 fF at the pad bias, so pad and ESD come to about 126 fF a side.

Termination
~~~~~~~~~~~

Two 58.75 ohm rppd legs run from the pads to a centre tap, which a 1.94/4.31 kohm divider
from vcc holds at 0.69 vcc (1.73 V at tt), decoupled by 1.35 pF. The divider draws
0.4 mA so that the CTLE1 base current moves the tap by a few mV only.

The trim adds four thick-oxide PMOS switches straight across the pads, binary weighted in
conductance (2.25, 4.5, 9 and 18 um). Code 0 opens every switch and gives the highest
resistance, 117 ohm differential at tt. Each code step adds about 0.27 mS, down to 79 ohm
at code 15, which is +17.5 % to -20 % of 100 ohm at tt with steps of 1.8 to 3.7 ohm. The
switches have no resistor in series, because a resistor would need two to three times the
switch width and its capacitance at the pads. Their wells sit on the centre tap, which
lowers the threshold by about a third. The pads swing at most 0.25 V above the tap, so the
well junctions stay off. The step size follows the PMOS corner, which the tester's search
absorbs (see the table of results).

``cal`` turns on a 10 um PMOS across the pads. With the far end idle and the channel's AC
coupling, the pads then have no differential source other than noise.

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

The code sets both stages alike. Each code bit removes a degeneration leg (low codes have
the lowest degeneration and the highest DC gain) and adds a binary-weighted emitter
capacitor (CTLE1 4, 8 and 16 fF, CTLE2 9.5, 19 and 38 fF). Each capacitor is split in two
halves around its switch, and 10 kohm resistors hold the switch nodes at ground. With
eq2 set, CTLE1 also switches in a low-frequency shelf (100 fF through about 2 kohm), which
lifts the gain by about 1.5 dB near 1 GHz against the slow part of the channel loss.

Drops and common modes
~~~~~~~~~~~~~~~~~~~~~~

The input common mode, the CTLE1 drop and the peaking at code 7 were set together, because
800 mVppd straight into the pads at code 7 drives 0.5 to 0.6 Vpp at each stage output:

- the CTLE1 tails need 0.3 V at ss_cold, so the centre tap is at 0.69 vcc rather than 0.67;
- a lower CTLE1 output lowers the CTLE2 emitters and raises the CTLE2 Vce, while a higher
  one forward-biases the CTLE1 collectors, and 0.55 V balances the two;
- code 7 peaks about 10 dB at the slow corners, not more (10.2 to 10.6 dB with the slicer load).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
   * - pad_esd
     - pad, vcc, vss
   * - term
     - inp, inn (pads and CTLE1 input), t0 to t3 (trim, t3 MSB), cal, vcc, vdd, vss
   * - ctle1
     - inp, inn, outp, outn, eq0 to eq2, vbn, vcc, vdd, vss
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
     - outer level 125 mV (tt) to 135 mV (ss_cold) differential through the 7 dB line at code 6

Loads
~~~~~

Each CTLE2 output drives the four slicers of its bank (``slicer`` with its two ``thdac``) and
22 fF a side for 150 um of wire. The benches load it this way, with ``dacbias`` on the
``ibdac`` sink of ``bias`` and the slicer clock from ``clkbuf``. Bank B takes the clock pair
swapped, as in the lane. The threshold codes are the lane's tt codes (-38, 0, +38 and +57
steps in each bank) and the trim codes are 0. The pads carry an estimated 8 fF a side for
50 um of wire to the termination and CTLE1.

Testbenches
-----------

- ``rl`` powers up from zero supplies (from the operating point at ff_cold) and, in the
  same transient, steps the 16 trim codes with +/-1 mA between the pads, 16 ns a code. It
  takes the code whose DC resistance is nearest 100 ohm, then takes Sdd11 from 10 MHz to
  8 GHz at the lowest and highest CTLE code from an operating point at that code. It prints
  ``sdd11_db`` (worst), ``trim_code`` and ``rdiff_ohm``. The first reading of a code waits
  9.7 ns, because a trim leg takes about 10 ns to turn on at the slow corners
  (``doc/failures/frontend-rl-trim-search.rst``).
- ``ctle`` drives the pads from 50 ohm a side and takes the gain from the pads to the bank A
  slicer input at 10 MHz and 8 GHz for every code, so that the pad capacitance is not
  counted as CTLE roll-off. Noise is the differential output noise of bank A integrated
  from 10 MHz to 16 GHz, worst of codes 0 and 7, with the source resistance noisy. The
  slicer noise is included. The clkbuf input is held static from 50 ohm with ckp low, so
  the bank A master latches track and the bank B master latches hold.
  The termination is at code 5, the code found at tt, in ``ctle`` and ``fe``.
- ``fe`` powers up from zero supplies as the lane does (vdd, then vcc, then the reference)
  in one transient with ``uic``, because with the slicer load no operating point converges
  at every corner (``doc/failures/frontend-slicer-load-op.rst``). The data waits until 30 ns
  for ``vbdac``, which sets the slicer DAC currents. A PAM4 pattern of holds of six symbols
  and a stretch of one-symbol toggles comes from an ideal source behind 50 ohm and 200 fF a
  side and 100 nF of AC coupling. The source sits on a copy of the centre tap, so the
  coupling capacitors carry no charge. The first run (30 to 34.65 ns) is direct at code 7
  and gives the device voltages, the linearity and the currents. The second (from 40.03 ns)
  runs through a lumped lossy line, a stand-in for the project channel of 16 sections with
  skin and dielectric branches (7.0 dB at 8 GHz), at code 6 and gives the level at the
  slicer input. Between the two, the direct path is opened and the line closed at 34.75 ns,
  and the code steps to 6 at 34.85 ns. The line run waits 5 ns for the code level shifters
  (``doc/failures/frontend-code-settling.rst``).
  Levels are averages over one symbol near the end of each hold, so they include the latch
  kickback.
- In ``fe`` the slicers are clocked at 8 GHz from 4 ns on. clkbuf is driven from 50 ohm a
  side at the interpolator output level (0.3 V swing, 20 ps edges), and its input crosses at
  the middle of the symbols at the pads, so both banks switch on the eye centre. The line
  run starts one line delay later in the clock's phase. The direct run also gives the
  smallest tail Vce of the slicers (preamplifier, master and slave latch, over all eight)
  and the clock swing at the slicers.
- ``pulse`` powers up as ``fe`` does, with the same front end, slicer load and lossy line,
  and sends one symbol at the outer level (+0.4 V a side at the source, from a zero
  baseline) through the line for each CTLE code from 0 to 7, one every 11 ns from 30 ns,
  each 10 ns after its code is set. clkbuf is held as in ``ctle``, so no clock kickback adds
  to the response. The main cursor is the
  peak of the differential bank A slicer input over the level just before the pulse
  arrives, and the other cursors are taken at whole symbols from it. It prints
  ``pulse_cN_main_mv``, ``pulse_cN_main_ps`` (the peak's delay from the middle of the
  transmitted rising edge), ``pulse_cN_hm1`` and ``pulse_cN_h1`` to ``pulse_cN_h4`` for each
  code N. Each code step waits 10 ns for the code level shifters
  (``doc/failures/frontend-code-settling.rst``), so the run covers 108 ns.

Results
-------

Figures are from the schematic, each from ``signoff sim signoff/rx.toml BENCH --corner CORNER``
at the corner of its column. The Sdd11, trim and capacitance rows come from ``rl``, the
peaking and noise rows from ``ctle`` and the rest from ``fe``, all three with the slicer load.
``ctle`` and ``rl`` carry the operating point guesses of
``doc/failures/frontend-slicer-load-op.rst`` at ff_cold only. ``fe`` starts from zero
supplies at every corner, and the trim search of ``rl`` at every corner but ff_cold, where
it starts from the operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Sdd11 worst to 8 GHz after trim (dB)
     - -13.7
     - -12.8
     - -13.1
     - -14.5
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
     - 168
     - 187
     - 180
     - 152
   * - peaking at code 0 (dB)
     - 1.02
     - 1.20
     - 1.05
     - 1.00
   * - peaking at code 7 (dB)
     - 9.3
     - 10.2
     - 10.6
     - 8.19
   * - noise to 16 GHz (mV rms)
     - 0.83
     - 0.92
     - 0.83
     - 0.77
   * - slicer common mode below vcc (V)
     - 0.348
     - 0.378
     - 0.377
     - 0.319
   * - outer level, line, code 6 (mV)
     - 125
     - 131
     - 135
     - 116
   * - level mismatch ratio, direct, code 7
     - 0.970
     - 0.964
     - 0.962
     - 0.979
   * - smallest tail Vce, CTLE1 / CTLE2 (V)
     - 0.49 / 0.77
     - 0.41 / 0.62
     - 0.33 / 0.52
     - 0.59 / 0.93
   * - largest Vce, CTLE1 / CTLE2 (V)
     - 1.43 / 1.46
     - 1.33 / 1.45
     - 1.42 / 1.58
     - 1.51 / 1.45
   * - largest forward Vbc, CTLE1 / CTLE2 (V)
     - 0.11 / 0.20
     - 0.21 / 0.18
     - 0.23 / 0.23
     - 0.01 / 0.19
   * - smallest slicer tail Vce, preamplifier / master / slave (V)
     - 1.13 / 0.54 / 0.53
     - 1.02 / 0.49 / 0.48
     - 0.90 / 0.30 / 0.29
     - 1.26 / 0.64 / 0.63
   * - slicer clock swing, single-ended (V)
     - 0.29
     - 0.30
     - 0.31
     - 0.27
   * - ESD diode conduction
     - none
     - none
     - none
     - none

No ESD diode comes closer than 0.53 V to forward bias in either run of ``fe`` at any corner.
The capacitance a side is taken from the differential admittance at 8 GHz with the pads, ESD and 8 fF of
wire included. At tt the termination, the switches and the CTLE1 input account for about
34 fF of the 168 fF.

Peaking at each code (dB, gain at 8 GHz over gain at 10 MHz, pads to slicer input):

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
     - 1.02
     - 1.59
     - 2.31
     - 3.19
     - 4.75
     - 5.99
     - 7.48
     - 9.27
   * - ss_hot
     - 1.20
     - 1.97
     - 2.88
     - 3.93
     - 5.49
     - 6.86
     - 8.44
     - 10.25
   * - ss_cold
     - 1.05
     - 1.77
     - 2.65
     - 3.70
     - 5.39
     - 6.86
     - 8.58
     - 10.61
   * - DC gain at tt (dB)
     - -3.4
     - -4.3
     - -5.2
     - -6.3
     - -7.5
     - -8.8
     - -10.2
     - -11.9

Pulse responses through the 7 dB line at the slicer load (``pulse``, schematic, each at
the corner of its rows). The main cursor is in mV at the bank A slicer input for one symbol
of +0.4 V a side at the source, with its delay from the middle of the transmitted rising
edge. The other cursors are relative to it. The C++ model reads these figures.

==============  =========  ==========  ======  ======  ======  ======  ======
Corner, code    main (mV)  delay (ps)  h-1     h1      h2      h3      h4
==============  =========  ==========  ======  ======  ======  ======  ======
tt, 0           196.3      135         0.030   0.208   0.070   0.034   0.024
tt, 1           180.4      133         0.022   0.191   0.068   0.033   0.024
tt, 2           165.5      133         0.024   0.162   0.062   0.031   0.023
tt, 3           150.4      131         0.017   0.135   0.059   0.030   0.022
tt, 4           148.1      129         0.011   0.095   0.032   0.008   0.006
tt, 5           139.2      105         0.000   0.006   0.029   0.010   0.006
tt, 6           136.6      105         0.000   -0.117  0.015   0.004   0.003
tt, 7           134.7      102         0.000   -0.249  0.005   0.002   0.001
ss_hot, 0       190.6      137         0.034   0.202   0.070   0.034   0.023
ss_hot, 1       177.9      135         0.024   0.177   0.066   0.032   0.023
ss_hot, 2       166.1      133         0.017   0.147   0.060   0.029   0.022
ss_hot, 3       154.3      131         0.012   0.109   0.055   0.027   0.021
ss_hot, 4       154.7      131         0.012   0.059   0.028   0.008   0.007
ss_hot, 5       148.2      111         0.000   -0.028  0.025   0.008   0.007
ss_hot, 6       146.9      109         0.000   -0.143  0.012   0.004   0.004
ss_hot, 7       145.7      106         0.000   -0.260  0.002   0.002   0.003
ss_cold, 0      212.9      137         0.039   0.205   0.070   0.034   0.024
ss_cold, 1      196.4      135         0.028   0.183   0.066   0.033   0.023
ss_cold, 2      181.0      133         0.020   0.155   0.061   0.030   0.022
ss_cold, 3      165.4      131         0.014   0.120   0.056   0.028   0.021
ss_cold, 4      164.5      129         0.009   0.076   0.030   0.006   0.005
ss_cold, 5      158.8      107         0.000   -0.040  0.022   0.007   0.004
ss_cold, 6      157.2      105         0.000   -0.167  0.008   0.002   0.002
ss_cold, 7      156.2      104         0.000   -0.301  0.000   -0.001  0.000
ff_cold, 0      195.5      135         0.038   0.201   0.068   0.034   0.024
ff_cold, 1      177.5      133         0.028   0.191   0.067   0.034   0.024
ff_cold, 2      161.0      131         0.020   0.174   0.064   0.032   0.024
ff_cold, 3      144.1      129         0.015   0.153   0.062   0.031   0.023
ff_cold, 4      140.7      129         0.016   0.102   0.029   0.008   0.007
ff_cold, 5      126.5      103         0.000   0.049   0.030   0.010   0.006
ff_cold, 6      122.7      101         0.000   -0.080  0.016   0.006   0.003
ff_cold, 7      118.9      98          0.000   -0.214  0.006   0.003   0.000
==============  =========  ==========  ======  ======  ======  ======  ======

The peak comes 129 to 137 ps after the transmitted edge at codes 0 to 4 and 98 to 111 ps
after it at codes 5 to 7, where the peaking puts it on the leading edge of the response.
There h-1 falls before the pulse arrives and reads zero. Code 5 leaves the smallest h1 in
magnitude at every corner (0.006 at tt, -0.028 at ss_hot, -0.040 at ss_cold and 0.049 at
ff_cold), and codes 6 and 7 over-equalise this line at every corner.

Currents
--------

.. list-table::
   :header-rows: 1

   * - Cell
     - vcc at tt (mA)
     - vdd
   * - term
     - 0.41 (divider)
     - leakage only
   * - ctle1
     - 5.99
     - leakage only
   * - ctle2
     - 9.98
     - leakage only

The CTLE with both outputs and the termination draw 16.4 mA, 41 mW at tt, averaged over the
direct run of ``fe`` (schematic, tt).

Open points
-----------

- The pad capacitance is an estimate.
- ``fe`` and ``pulse`` start from zero supplies and wait 30 ns for ``vbdac``. A run of
  ``fe`` takes about 14 minutes on a loaded machine, and one of ``pulse`` about 27.
- The slicer master and slave tails fall to 0.296 and 0.286 V Vce at ss_cold (``fe``), under
  the 0.3 V to which a tail holds its current.
- The lossy line is a stand-in for the project channel. Its loss below 1 GHz sets the
  shelf, and the shelf should be checked against the channel model's pulse response.
- The trim switches sit on the pads with no series resistor, so their drain junctions see
  the ESD stress behind the primary diodes.
- Code 7 peaks 8.19 dB at ff_cold, where the peaking is not held.
- The outer level through the line is 116 to 135 mV, inside the range of 100 to 250 mV
  but under the 150 mV aimed for. Raising it needs more CTLE2 gain, which the CTLE2 Vce at
  ss_cold (1.58 V) has little room for.
