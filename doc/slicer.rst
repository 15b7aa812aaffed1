Slicer
======

Each bank has three data slicers and one error slicer. A slicer is a degenerated HBT
preamplifier that also adds the threshold and offset-trim currents, a CML master latch and
a CML slave latch. Four cells make it up: ``slicer``, ``thdac`` (the threshold DAC),
``trimdac`` (the offset trim) and ``dacbias`` (one per lane). Every figure below is from the
schematic with estimated wire loads.

Design
------

Preamplifier and threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~

The input pair (two Nx=1 devices a side) has its emitters joined by two 406 ohm rppd halves
with a 0.3 mA HBT tail at their midpoint, and 600 ohm rppd loads. The DACs sink their current
at the emitters rather than at the loads. At the decision point both sides of the pair then
carry the same current, so their Vbe cancel and the input-referred threshold is exactly the
DAC current times one degeneration half:

  threshold = I_DAC x 406 ohm (2.00 mV for one 4.94 uA unit at tt)

The threshold does not depend on re, beta or the linearity of the pair, so it holds over the
whole +-254 mV range with no correction. The ratio of DAC unit to reference current is set by
device ratios. With the bench's fixed 100 uA reference the step follows the rppd sheet
resistance (about +-8 % over the corners). With a reference made as a bandgap voltage over an
rppd resistor the step would be fixed in millivolts. The calibration measures each outer
level with the slicer's own DAC, so the code-to-millivolt factor of each corner is what the
model needs (see the results).

The sign convention:

- ``ths = 1`` sinks the threshold current from the ``inn`` side, which gives a positive
  threshold. ``qp`` is high when inp - inn exceeds +2 mV x (th6..th0).
- ``ths = 0`` gives a negative threshold of the same magnitude.
- ``ofs`` and of5..of0 work the same way with 0.5 mV steps and add to the threshold.

So the slicer decides ``qp`` high when inp - inn > 2 mV x T + 0.5 mV x O - offset, with T and O
the signed codes. Code 0 with either sign is 0 mV.

The DAC current is not steered back to the other side when a bit is off, so the preamplifier
carries the threshold current and its output common mode falls by up to 0.2 V at full scale
(from vcc - 0.1 V to vcc - 0.3 V). The master latch data pair takes that (largest forward
Vbc of the clock pair 0.45 V). Steering each bit between the two sides would need a
complementary gate signal per bit, which the 1.2 V codes cannot give at the 0.8 to 1.6 V of
the emitters without a level shifter per bit.

DAC cascodes
~~~~~~~~~~~~

A thick-oxide NMOS cascode (36 um, gate on ``vbcas``) sits between each emitter and the DACs,
with a 2.5 uA keep-alive current under it. Both emitters see the same small drain
capacitance at every code, and the DAC node behind the cascode (about 0.4 to 0.9 V) carries
the drain capacitance of the units (``doc/failures/slicer-dac-capacitance.rst``). The
cascode source stays under 1 V at every corner and code, which keeps the thin-oxide bit
switches within 1.32 V. The cascode does not hold the DAC node at one voltage: its source
falls by about 0.4 V from code 0 to full scale, which the units' output conductance turns into
the DAC's integral nonlinearity (see the results).

thdac and trimdac
~~~~~~~~~~~~~~~~~

- ``thdac`` is the 7-bit threshold DAC: binary thick-oxide units of W/L = 2.2/2.2 um per
  4.94 uA, one device per bit with m = 2^k. ``trimdac`` is the 6-bit trim DAC with units of
  0.8/3.2 um, a quarter of the threshold unit's W/L at the same overdrive, so its step is a
  quarter of a threshold step. All units copy ``vbdac`` at the density of the sense units in
  ``dacbias``.
- A thin-oxide switch in each unit drain, gate on the 1.2 V code bit. An off unit pulls its
  own drain to vss, so no node floats.
- A keep-alive sink on the summing node (about 0.15 uA by its size ratio to a unit) holds the
  on sign switch in conduction at code 0, where every bit is off and nothing else holds that
  node. It shifts the threshold by about 0.06 mV, inside calibration.
- A sign switch pair of thick-oxide NMOS steers the summed current to ``outp`` or ``outn``.
  Their gates come from a vcc-level shifter (a pull-down against an always-on load, then
  two inverters that drive the two switch gates), because a 1.2 V gate cannot turn a
  thick-oxide switch on at the 0.4 to 0.9 V of the DAC node. The shifter draws 2.5 to 6 uA
  when ``bs`` is high. The load only charges the first inverter's input, so the sign is
  right within 2 ns of vcc at power-up and of a sign change
  (``doc/failures/slicer-sign-shifter-start.rst``).

The units are cascoded, so they need no length for output conductance, and their size is set
by matching. A threshold unit has 4.8 um2 of gate, 0.15 of the earlier 8/4 um unit, and a
trim unit 2.6 um2. The units of eight slicers and the diodes in ``dacbias`` hang about
6,700 um2 of gate on ``vbdac``, against about 37,000 um2 before. The MSB step, where all 127
units change, sets the largest DNL under mismatch, and the smaller units raise it
(``doc/failures/slicer-dac-matching.rst``).

dacbias
~~~~~~~

A thick-oxide PMOS mirror turns the 100 uA ``ibdac`` sink of ``bias`` into the currents of the
block. ``vbdac`` is driven by an NMOS follower and ``vbcas`` by a PMOS pull-up, both always on,
so both lines are held at a low impedance in operation and no start-up circuit has to stop.

- Forty DAC units (``XMs``) take 200 uA from the mirror through a cascode at the slicer
  cascode's mid-scale density, so they run at about the drain voltage of the slicers' units
  at mid-scale. Their
  drain node ``fgate`` is the gate of two followers. The replica follower ``XMr`` (80 uA)
  drives ``uref``, the sense units' gate, against a diode of sixteen units. ``fgate`` therefore
  settles where ``uref`` is the gate voltage at which a unit carries 5 uA.
- The line follower ``XMf`` is five replicas wide and drives ``vbdac`` against a diode of 80
  units (400 uA), five times the replica's load at the same density. Its gate, source and
  drain voltages equal the replica's, so ``vbdac`` equals ``uref``. The follower and the
  diode hold ``vbdac`` in operation. Only the replica node is inside the loop, so the
  line's capacitance does not limit the loop's phase margin.
- A replica of the preamp cascode at full-scale density over a 20 kohm rppd sets ``cref``
  (0.5 V at the replica's source, the DAC node at full scale). A pair compares ``vbcas``
  with ``cref`` and drives an 8:1 PMOS pull-up of up to 400 uA against a load of eight
  replicas, which take 200 uA at balance. An NMOS pre-charge follower with its gate on
  ``cref`` brings ``vbcas`` to a threshold under ``cref`` as soon as the reference is on and is
  off in operation. A follower cannot drive ``vbcas`` itself, because ``vbcas`` sits only
  0.7 V under vcc at ss_hot. A 0.7 pF capacitor holds ``vbcas`` against the kick of another
  slicer's code step.

The transient from zero ends within 0.02 % of the operating point at every corner (dacbias
bench), and with the reference off every current of the block is off. ``dacbias`` draws 1.07 to 1.10 mA from vcc, about 0.85 mA more
than the 0.23 mA that the earlier block's mirror ratios gave once its start-up was off
(2.1 mW at 2.5 V, 0.07 pJ/bit). The pull-up loop has a low gain, so ``vbcas`` sits a few
tens of millivolts under ``cref``. The slicers' units still keep 0.11 V or more of drain
voltage above saturation at full scale (results).

The sequencer must still wait for the bias before calibration. A slicer's threshold current
comes within 1 % 8.1 to 10.8 ns after the reference (results). Another slicer's code step
moves it by up to 4.8 % for about 0.15 ns and by about 2.3 % over the next 2 ns, and it is
back within 0.1 % 7.3 to 8.9 ns after the step.

Latches
~~~~~~~

- The master latch tracks while ckn is high and holds from the rising edge of ckp - ckn. It
  runs at 0.8 mA with 200 ohm loads, so its swing is only 0.16 V. It drives nothing but the
  slave, and the low load lets it forget the previous decision in the 60 ps of tracking.
- The slave latch tracks while ckp is high. It runs at 1 mA with 280 ohm loads and restores
  the level-A swing for the decoder.
- Neutralizing HBTs (emitter tied to base, so only their Cbc counts) couple each preamplifier
  output to the master output of the same side, and each master output to the slave output of
  the same side. They cancel the Miller kicks that otherwise made the slicer keep its previous
  decision by 4 mV (``doc/failures/slicer-memory.rst``).

All slicer HBTs run with ``selft=0``. No device dissipates 1 mW, both preamplifier devices
carry equal current at the decision point, and with self-heating on the operating point
failed at the cold corners (``doc/failures/slicer-convergence.rst``).

Offset and matching
~~~~~~~~~~~~~~~~~~~

The kit draws each HBT's emitter area with 10 % sigma per instance, whatever its Nx, which
is 2.6 mV of Vbe per device. A larger device does not help, so the input pair and the master
data pair each use two Nx=1 instances a side. With one instance a side, 20 fixed-seed
samples at tt gave offsets of -11.4 to +20.9 mV (one sample with a 3.3 sigma device), too
close to the 31.5 mV trim range. The DAC gain differs between slicers by the mismatch of the
degeneration resistors and of the 127 units, which the per-slicer level measurement removes.
The DAC steps themselves are not calibrated, and their mismatch is in the thdac results.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
   * - slicer
     - inp, inn, ckp, ckn, qp, qn, th0 to th6, ths, of0 to of5, ofs, vbn, vbdac, vbcas, vcc, vss
   * - thdac
     - outp, outn, b0 to b6, bs, vbdac, vcc, vss
   * - trimdac
     - outp, outn, b0 to b5, bs, vbdac, vcc, vss
   * - dacbias
     - ibdac, vbdac, vbcas, vcc, vss

.. list-table::
   :header-rows: 1

   * - Net
     - Level
     - Load assumed in the bench
   * - inp, inn
     - vcc - 0.35 V from CTLE2 (tested at vcc - 0.5 and vcc - 0.25 V), outer level about
       +-150 mV
     - driven by the real ``ctle2`` at eq = 6 from a 50 ohm source, with 30 fF a side for the
       other three preamplifiers and wire
   * - ckp, ckn
     - level B, swing and edges in the results
     - ``clkbuf`` as the lane wires it, fed from an ideal 8 GHz level-A source (0.3 V swing,
       20 ps edges, 300 ohm) in place of ``pi_core``; the first ``cmldiv`` on ``cdp``/``cdn``
       with 20 fF on each output; the other seven slicers as their latch clock pairs
       (``doc/failures/slicer-clock-load.rst``)
   * - qp, qn
     - level A, high near vcc, 0.28 to 0.32 V swing
     - three HBT bases on 0.5 mA pairs (decoder input and one flip-flop input); the cell holds
       15 fF a side for the 100 um of wire to the decoder
   * - th*, of*, ths, ofs
     - 1.2 V CMOS, static
     - gates only
   * - vbn
     - from ``bias``
     - 17 tail units a slicer
   * - vbdac, vbcas
     - from ``dacbias``
     - gates only

The slicer has no vdd pin: the codes drive gates directly and the level shifters run from
vcc. ``ibdac`` of ``bias`` connects to ``dacbias``.

Results
-------

From ``benches/slicer.sp`` (schematic, no mismatch) at each corner: the slicer behind the real
CTLE2 at eq = 6, clocked by ``clkbuf`` with the loads listed under Ports. The threshold errors
are taken against 2 mV a code, so away from tt they mostly show that corner's step. The tt and
ss_hot columns are from the present DACs, with the output wire in the cell. The ss_cold and
ff_cold columns are from the earlier 8/4 um units and have not been run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - clock swing at the slicer, single-ended (V)
     - 0.298
     - 0.309
     - 0.319
     - 0.280
   * - clock edge, 20-80 % (ps)
     - 16.9
     - 19.1
     - 18.0
     - 15.1
   * - input common mode, from vcc (V)
     - -0.348
     - -0.377
     - -0.377
     - -0.318
   * - threshold step (mV a code)
     - 1.980
     - 2.087
     - 2.152
     - 1.848
   * - threshold at code 0 (mV)
     - -0.15
     - -0.15
     - -0.02
     - -0.02
   * - threshold error at +50 / -50 codes (mV)
     - 0.12 / -0.10
     - 2.79 / -2.96
     - 4.15 / -4.07
     - -3.33 / 3.33
   * - threshold error at +100 / -100 codes (mV)
     - 0.05 / -0.02
     - 5.40 / -5.60
     - 8.29 / -8.26
     - -7.01 / 6.95
   * - threshold at +127 / -127 (mV)
     - 251.4 / -251.5
     - 265.0 / -265.1
     - 273.3 / -273.3
     - 234.3 / -235.0
   * - threshold INL (mV)
     - 1.07
     - 1.23
     - 0.69
     - 0.67
   * - trim at +63 (mV)
     - 32.2
     - 33.8
     - 34.2
     - 29.3
   * - hysteresis (mV)
     - 0.60
     - 1.32
     - 1.36
     - 0.78
   * - smallest input resolved within 35 ps (mV)
     - 0.51
     - 5.19
     - 0.52
     - 0.50
   * - clock to output, mean / largest (ps)
     - 12.5 / 12.5
     - 16.7 / 16.7
     - 14.1 / 14.1
     - 9.7 / 9.7
   * - output swing (V)
     - 0.30
     - 0.32
     - 0.33
     - 0.29
   * - input capacitance (fF)
     - 8.6
     - 9.3
     - 9.0
     - 7.9
   * - vcc current at code 0 / full scale (mA)
     - 2.08 / 2.71
     - 2.08 / 2.68
     - 2.09 / 2.71
     - 2.09 / 2.71
   * - code pin current (uA)
     - 0.0002
     - 0.0000
     - 0.0000
     - 0.0018
   * - smallest tail Vce, preamplifier / master / slave (V)
     - 0.970 / 0.550 / 0.540
     - 0.886 / 0.496 / 0.485
     - 0.775 / 0.307 / 0.297
     - 1.081 / 0.647 / 0.639
   * - smallest tail Vce of the slicer (V)
     - 0.540
     - 0.485
     - 0.297
     - 0.639
   * - largest Vce / forward Vbc (V)
     - 1.33 / 0.60
     - 1.24 / 0.60
     - 1.24 / 0.67
     - 1.45 / 0.58
   * - DAC node, highest (V)
     - 0.80
     - 0.92
     - 0.79
     - 0.71
   * - wrong decisions at +-100 mV
     - 0
     - 0
     - 0
     - 0

At ss_cold the slave tail falls to 0.297 V Vce and the master tail to 0.307 V, against the
0.3 V at which ``doc/blocks.rst`` lets a tail hold its current, so the slave tail misses that
aim by 3 mV. The collectors of both tails sit one Vbe under the high clock level, which
clkbuf's followers set. The smallest tail Vce is taken with the input common mode at
vcc - 0.5 V and code +127, and the largest Vce and forward Vbc at vcc - 0.25 V and code -127.
Each of these two runs starts from the operating point of its code's threshold run and
moves the input and the common mode in the first 0.1 ns, and its figures are read from
0.2 ns on (``doc/failures/slicer-clock-load.rst``). The 1.33 V that the earlier run read
as the largest Vce at ss_cold came from the first clock edge after a static operating point,
which the runs now leave out.

At tt the earlier bench, whose own follower buffer gave 13 to 14 ps clock edges into 40 fF
of stand-in load, measured 12.0 ps from clock to output and tail Vce of 0.60 and 0.59 V for
master and slave. On ``clkbuf`` the edges are 16.9 ps and these read 12.5 ps and 0.55 and
0.54 V. The bench resolves hysteresis only to its ramp's step, 0.31 mV a decision near
code 0 and 0.63 mV at full scale. At tt the largest hysteresis is 0.60 mV, against 1.37 mV with
the earlier DACs, which read it at the full-scale codes. The threshold INL at tt is 1.07 mV,
against 0.71 mV with the 8/4 um units, because the shorter units follow the DAC node's fall
with code (thdac results).

The smallest input is the smallest group of the toggle run whose decisions all have the
right sign 35 ps and 110 ps after the clock crossing. At ss_hot the master latch regenerates
slowly, so the output crosses zero 38 ps after the clock at 2 mV, and the figure reads
5.2 mV. Every decision is still right 110 ps after the clock down to 0.5 mV
(``doc/failures/slicer-regeneration.rst``).

From ``benches/thdac.sp`` (schematic): one slicer's threshold and trim DACs under its
cascodes and keep-alive sinks, fed by ``bias`` and ``dacbias``, with the emitters held at
vcc - 1.35 V (the input common mode at vcc - 0.5 V). Each code is an operating point. The step
and INL come from the line through the end codes, the DNL from adjacent codes, and the
margin is the MSB units' drain voltage above their saturation voltage at full scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - threshold DAC step / full scale (uA)
     - 4.87 / 618.4
     - 4.75 / 603.9
     - 4.76 / 604.5
     - 4.90 / 623.0
   * - threshold DAC INL / DNL (LSB)
     - 0.57 / 0.073
     - 0.63 / 0.080
     - 0.30 / 0.058
     - 0.58 / 0.073
   * - trim DAC step / full scale (uA)
     - 1.26 / 79.2
     - 1.22 / 76.9
     - 1.22 / 77.2
     - 1.28 / 80.5
   * - trim DAC INL / DNL (LSB)
     - 0.11 / 0.22
     - 0.13 / 0.25
     - 0.10 / 0.20
     - 0.13 / 0.20
   * - MSB unit drain at full scale / margin over saturation (V)
     - 0.413 / 0.139
     - 0.423 / 0.107
     - 0.421 / 0.165
     - 0.379 / 0.128

The INL is a bow. The DAC node falls by about 0.4 V from code 0 to full scale, and the units'
current falls with it through their output conductance, so the step at full scale is about
3 % smaller than near code 0. The 8/4 um units gave 0.31 LSB in the same bench at tt. The trim
DAC's DNL is its LSB units', whose width ratio to the larger units is not exact.

With the kit's mismatch, the ``thdac_dnl`` row's five fixed-seed samples at tt give:

.. list-table::
   :header-rows: 1

   * - Figure
     - five samples, tt
   * - threshold DAC step (uA)
     - 4.54 to 5.01
   * - threshold DAC INL / DNL (LSB)
     - 0.63 to 0.86 / 0.15 to 0.25
   * - trim DAC INL / DNL (LSB)
     - 0.16 to 0.32 / 0.21 to 0.36

These are from the clean-clone CI run of the ``cal`` steering. The same bench on the same cells
gave 0.15 to 0.74 LSB of threshold DNL in earlier runs, and the commit of those runs gives 0.15
to 0.25 LSB in a run now, so the fixed seeds draw other mismatch than they did; why was not
traced (``doc/failures/slicer-dac-matching.rst``). The step moves with the mismatch of the sense units
and the mirror in ``dacbias``, which is common to all slicers.

Start-up
~~~~~~~~

From ``benches/dacbias.sp`` (schematic) at four corners: ``bias`` and ``dacbias`` with the
DACs, cascodes and keep-alive sinks of eight slicers as in ``cells/slicer.spice``. vdd comes up
first, vcc ramps over 0.5 to 1.5 ns and the reference over 1.5 to 2 ns, as in the lane. One
slicer is read at threshold code +127 and trim code -63, the others hold the lane's codes. A
settling time runs from the reference reaching 100 uA (2 ns) to the last time that slicer's
threshold or trim current, read at the emitter, is more than 1 % from its operating-point
value, and the bench fails if a current is outside 1 % at the end of the 40 ns run. A second
run starts from the operating point and steps another slicer from +64 to +127 in 50 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - threshold current within 1 % after the reference (ns)
     - 8.1
     - 9.6
     - 10.8
     - 9.8
   * - trim current within 1 % after the reference (ns)
     - 8.3
     - 9.3
     - 8.8
     - 9.7
   * - overshoot ``vbdac`` / ``vbcas`` (%)
     - 0.009 / 0.13
     - 0.007 / 0.05
     - 0.014 / 0.14
     - 0.008 / 0.11
   * - ``vbdac`` / ``vbcas`` (V)
     - 0.920 / 1.527
     - 0.942 / 1.679
     - 0.982 / 1.629
     - 0.881 / 1.373
   * - ``vbcas`` from the replica ``cref`` (mV)
     - -35
     - -47
     - -37
     - -31
   * - DAC node, highest during start-up (V)
     - 0.78
     - 0.77
     - 0.70
     - 0.86
   * - ``dacbias`` current from vcc (mA)
     - 1.10
     - 1.07
     - 1.08
     - 1.10
   * - another slicer's step from +64 to +127: largest change / back within 0.1 % (% / ns)
     - 4.2 / 7.8
     - 3.6 / 8.9
     - 4.8 / 7.3
     - 4.1 / 7.3
   * - the stepped slicer's own current within 1 % after the step (ns)
     - 2.7
     - 3.0
     - 3.3
     - 2.7
   * - deck CPU time (s), 192 simulated ns, on a machine shared with other runs
     - 92
     - 86
     - 116
     - 107

The largest change after a code step is a dip of about 0.15 ns: the stepped slicer's cascode
pulls ``vbcas`` down through its gate capacitance, and the others' DAC nodes give up charge
into their emitters. The charge that the 63 newly switched units push into ``vbdac`` follows,
about 2 % for 2 ns at tt. At tt, when the threshold current first stays within 1 %, ``vbdac`` is
still 14 mV under its final value and ``vbcas`` is still rising, and the two errors of the
current cancel within 1 %. The settling time moves by a few nanoseconds with small changes to the
circuit (``doc/failures/slicer-dac-gate-line.rst``), so the lane should keep a margin over
it.

Simulation notes
----------------

- The benches set ``.nodeset v(iref)=1.7 v(vbn)=0.93`` for the bias block. The slicer bench
  also sets the four clock nets of ``clkbuf`` relative to ``vcc``, without which its first
  operating point failed (``doc/failures/slicer-clock-load.rst``). It sets the nodes of
  ``dacbias`` to their tt operating point as well: with the present ``dacbias`` its first
  operating point at tt failed without them ("Transient op failed, timestep too small" in the
  bias block's XQref) and passed with them.
- The slicer bench sets ``option noopiter`` at every corner but ff_cold, which it tells by
  vcc through ``.csparam``. With a plain Newton start its operating points ran into NaN in the
  self-heating of the bias HBTs and failed at some codes and corners, and at ff_cold gmin
  stepping from zero failed the same way. ``.options`` inside ``.if`` applies at every
  corner.
- The dacbias bench starts from 0 V and ramps vdd and vcc in the transient. An operating
  point with vcc up and no reference is poorly conditioned, because every line then floats.
  It prints its own CPU time from ``/proc``.
