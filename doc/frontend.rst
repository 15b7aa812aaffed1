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
     - outer level 125 mV (tt) and 135 mV (ss_cold) differential through the 7 dB line at code 6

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

- ``rl`` steps the 16 trim codes with +/-1 mA between the pads, takes the code whose DC
  resistance is nearest 100 ohm, then takes Sdd11 from 10 MHz to 8 GHz at the lowest and
  highest CTLE code. It prints ``sdd11_db`` (worst), ``trim_code`` and ``rdiff_ohm``.
- ``ctle`` drives the pads from 50 ohm a side and takes the gain from the pads to the bank A
  slicer input at 10 MHz and 8 GHz for every code, so that the pad capacitance is not
  counted as CTLE roll-off. Noise is the differential output noise of bank A integrated
  from 10 MHz to 16 GHz, worst of codes 0 and 7, with the source resistance noisy. The
  slicer noise is included. The clkbuf input is held static from 50 ohm with ckp low, so
  the bank A master latches track and the bank B master latches hold.
  The termination is at code 5, the code found at tt, in ``ctle`` and ``fe``.
- ``fe`` runs two transients of 4.65 ns with a PAM4 pattern of holds of six symbols and a
  stretch of one-symbol toggles, from an ideal source behind 50 ohm and 200 fF a side and
  100 nF of AC coupling. The first is direct at code 7 and gives the device voltages, the
  linearity and the currents. The second runs through a lumped lossy line, a stand-in for
  the project channel of 16 sections with skin and dielectric branches (7.0 dB at 8 GHz),
  at code 6 and gives the level at the slicer input. Levels are averages over one symbol
  near the end of each hold, so they include the latch kickback.
- In ``fe`` the slicers are clocked at 8 GHz. clkbuf is driven from 50 ohm a side at the
  interpolator output level (0.3 V swing, 20 ps edges), and its input crosses at the
  middle of the symbols at the pads, so both banks switch on the eye centre. The line run
  moves the clock by the delay of the line. The direct run also gives the smallest tail
  Vce of the slicers (preamplifier, master and slave latch, over all eight) and the clock
  swing at the slicers.
- Neither bench writes a pulse response.

Results
-------

Figures are from the schematic, each from ``signoff sim signoff/rx.toml BENCH --corner CORNER``
at the corner of its column. The Sdd11, trim and capacitance rows come from ``rl``, which
still loads CTLE2 with four HBT pairs a side in place of the slicers. The peaking and noise rows
come from ``ctle`` and the rest from ``fe``, both with the slicer load. The ``fe`` column at
ss_cold comes from the deck with ``.options noopiter`` and ``.nodeset v(iref)=1.7 v(vbn)=0.93``
added (``doc/failures/frontend-slicer-load-op.rst``).
Both decks carry the operating point guesses of that note at ff_cold only.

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
     - no operating point
     - 0.377
     - 0.318
   * - outer level, line, code 6 (mV)
     - 125
     - no operating point
     - 135
     - 116
   * - level mismatch ratio, direct, code 7
     - 0.970
     - no operating point
     - 0.962
     - 0.979
   * - smallest tail Vce, CTLE1 / CTLE2 (V)
     - 0.48 / 0.77
     - no operating point
     - 0.32 / 0.52
     - 0.58 / 0.93
   * - largest Vce, CTLE1 / CTLE2 (V)
     - 1.44 / 1.46
     - no operating point
     - 1.43 / 1.58
     - 1.52 / 1.45
   * - largest forward Vbc, CTLE1 / CTLE2 (V)
     - 0.10 / 0.20
     - no operating point
     - 0.22 / 0.23
     - 0.00 / 0.19
   * - smallest slicer tail Vce, preamplifier / master / slave (V)
     - 1.12 / 0.54 / 0.53
     - no operating point
     - 0.90 / 0.29 / 0.28
     - 1.26 / 0.64 / 0.63
   * - slicer clock swing, single-ended (V)
     - 0.29
     - no operating point
     - 0.31
     - 0.27
   * - ESD diode conduction
     - none
     - no operating point
     - none
     - none

No ESD diode comes closer than 0.54 V to forward bias in either transient of ``fe`` at any corner
that ran. The capacitance
a side is taken from the differential admittance at 8 GHz with the pads, ESD and 8 fF of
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

Pulse response through the 7 dB line, cursors relative to the main cursor (sampled at the
peak of a one-symbol pulse), taken with the HBT-pair stand-ins before the slicer load:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - h1
     - h2
     - h3
     - h4
     - sum of cursors 2 and up
   * - tt, 6
     - -0.039
     - 0.016
     - 0.005
     - 0.004
     - 0.032
   * - ss_hot, 5
     - 0.023
     - 0.026
     - 0.006
     - 0.006
     - 0.055
   * - ss_hot, 6
     - -0.061
     - 0.012
     - 0.003
     - 0.005
     - 0.038
   * - ss_cold, 5
     - 0.034
     - 0.023
     - 0.003
     - 0.004
     - 0.044
   * - ss_cold, 6
     - -0.080
     - 0.008
     - 0.001
     - 0.002
     - 0.029

The precursor is under 0.6 % in every case. For the 7 dB line we take code 6 at tt; at the
slow corners code 5 leaves the smaller sum of all cursors and code 6 the smaller tail. The
pulse responses were taken with a scratch deck built like ``fe``, not with a declared
testbench.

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
     - 5.97
     - leakage only
   * - ctle2
     - 9.95
     - leakage only

The CTLE with both outputs and the termination draw 16.3 mA, 41 mW at tt.

Open points
-----------

- The pad capacitance is an estimate.
- The pulse responses above were taken with the stand-in load and a scratch deck. The slicer
  load raises the peaking by about 0.5 dB at every code, so they must be taken again at
  this load before the model uses them.
- The slicer master and slave tails fall to 0.29 and 0.28 V Vce at ss_cold (``fe``), under
  the 0.3 V to which a tail holds its current.
- The lossy line is a stand-in for the project channel. Its loss below 1 GHz sets the
  shelf, and the shelf should be checked against the channel model's pulse response.
- The trim switches sit on the pads with no series resistor, so their drain junctions see
  the ESD stress behind the primary diodes.
- With the slicer load, ``fe`` finds no operating point at ss_hot
  (``doc/failures/frontend-slicer-load-op.rst``), so that column is empty. Code 7 peaks
  8.19 dB at ff_cold, where the peaking is not held.
- The outer level through the line is 125 to 135 mV, inside the range of 100 to 250 mV
  but under the 150 mV aimed for. Raising it needs more CTLE2 gain, which the CTLE2 Vce at
  ss_cold (1.58 V) has little room for.
