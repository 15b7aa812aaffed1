Slicer
======

Each bank has three data slicers and one error slicer. A slicer is a degenerated HBT
preamplifier that also adds the threshold and offset-trim currents, a CML master latch and
a CML slave latch. Three cells make it up: ``slicer``, ``thdac`` (instantiated twice in each
slicer, for the threshold and for the trim) and ``dacbias`` (one per lane). Every figure
below is from the schematic with estimated wire loads.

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
capacitance at every code, and the DAC node behind the cascode (about 0.3 to 0.9 V) can carry
the capacitance of large, well-matched units (``doc/failures/slicer-dac-capacitance.rst``).
The cascode source stays under 1 V at every corner and code, which keeps the thin-oxide bit
switches within 1.32 V.

thdac
~~~~~

- Binary thick-oxide units, W/L = 8/4 um per 4.94 uA, as one device per bit with m = 2^k.
  The units copy ``vbdac`` at the same density as the diode in ``dacbias``.
- A thin-oxide switch in each unit drain, gate on the 1.2 V code bit. An off unit pulls its
  own drain to vss, so no node floats.
- A keep-alive sink on the summing node (about 75 nA by its size ratio to a unit) holds the
  on sign switch in conduction at code 0, where every bit is off and nothing else holds that
  node. It shifts the threshold by about 0.03 mV, inside calibration.
- A sign switch pair of thick-oxide NMOS steers the summed current to ``outp`` or ``outn``.
  Their gates come from a vcc-level shifter (a pull-down against an always-on load, then
  two inverters that drive the two switch gates), because a 1.2 V gate cannot turn a
  thick-oxide switch on at the 0.3 to 0.8 V of the DAC node. The shifter draws 2.5 to 6 uA
  when ``bs`` is high. The load only charges the first inverter's input, so the sign is
  right within 2 ns of vcc at power-up and of a sign change
  (``doc/failures/slicer-sign-shifter-start.rst``).
- ``unit`` scales every width (5 for the threshold DAC, 1.31 for the trim, whose narrower
  units run 5 % under their width ratio). ``bits = 6`` leaves out the MSB for the trim DAC.

dacbias
~~~~~~~

A thick-oxide PMOS mirror turns the 100 uA ``ibdac`` sink of ``bias`` into 100 uA into a
diode of twenty threshold units (``vbdac``) and 25 uA into a replica of the cascode at
full-scale density over an 18 kohm rppd (``vbcas``, about 0.45 V above the cascode threshold
plus overdrive). A 1.4 pF capacitor holds ``vbcas``. One ``dacbias`` feeds all eight slicers.

The two lines carry about 140 pF of thick-oxide gate, nearly all of it in the L = 4 um DAC
units, and the mirror currents alone took 0.75 us to charge it
(``doc/failures/slicer-dacbias-startup.rst``). So ``dacbias`` has its own start-up:

- The unit diode is closed through a long NMOS (XMdc, about 0.6 Mohm) rather than a wire.
  While the diode carries less than the mirror's 100 uA, its drain ``dsense`` rises above
  ``vbdac``, and a wide NMOS follower (XMsu) drives the line from it with up to 4.4 mA. A
  diode from ``dsense`` to the line (XMk, 1/50 of the follower) damps the loop.
- While ``dsense`` leads the line, ``idle`` is low. This biases a comparator between the
  replica drain and ``vbcas``, which drives a PMOS pull-up of up to 0.8 mA. A follower
  cannot serve ``vbcas``, because it sits only 0.72 V under vcc at ss_hot.
- Once the diode carries its 100 uA, ``dsense`` equals ``vbdac``, ``idle`` returns to vcc
  and an NMOS switch closes the replica onto ``vbcas``. The start-up devices are then off
  (below); their leakage is not printed by any bench.

With the reference on there is one operating point. The follower and the window device need
``dsense`` a threshold above ``vbdac``, but at DC the line takes no current, so XMdc carries
none and ``dsense`` equals ``vbdac``. The comparator has no tail current unless ``idle`` is
low. The mirror is 1 um long, because the slower gate of a 2 um mirror delayed the start-up
and raised its overshoot. Its copies run 0.1 to 0.3 % higher, which calibration takes out.

The sequencer must wait for the bias before calibration. The DAC current moves by about 6 %
for 1 % of ``vbdac`` (the units' gm/Id is 7.7 /V), so the 1 % settling below is not enough.
``vbdac`` comes within 0.1 % (0.6 % of DAC current) 0.04 to 1.2 us after the reference step,
slowest at ss_hot, where the overshoot can only leave through XMdc. Calibration must
therefore start no sooner than 2 us after the reference reaches 100 uA.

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
close to the 31.5 mV trim range. The DAC units (32 um2 each) match to about 1 % and the
preamplifier resistors to about 1.3 %, so the DAC gain differs between slicers by about
1.3 %, which the per-slicer level measurement removes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports in order
   * - slicer
     - inp, inn, ckp, ckn, qp, qn, th0 to th6, ths, of0 to of5, ofs, vbn, vbdac, vbcas, vcc, vss
   * - thdac
     - outp, outn, b0 to b6, bs, vbdac, vcc, vss (parameters ``unit``, ``bits``)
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
     - three HBT bases on 0.5 mA pairs (decoder input and one flip-flop input) and 15 fF
       (100 um of wire)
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
are taken against 2 mV a code, so away from tt they mostly show that corner's step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - clock swing at the slicer, single-ended (V)
     - 0.299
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
     - 2.007
     - 2.164
     - 2.152
     - 1.848
   * - threshold at code 0 (mV)
     - -0.15
     - 0.01
     - -0.02
     - -0.02
   * - threshold error at +50 / -50 codes (mV)
     - 0.46 / -0.47
     - 4.41 / -4.41
     - 4.15 / -4.07
     - -3.33 / 3.33
   * - threshold error at +100 / -100 codes (mV)
     - 0.96 / -1.04
     - 8.84 / -8.82
     - 8.29 / -8.26
     - -7.01 / 6.95
   * - threshold at +127 / -127 (mV)
     - 255.0 / -254.7
     - 274.9 / -274.9
     - 273.3 / -273.3
     - 234.3 / -235.0
   * - threshold INL (mV)
     - 0.71
     - 0.62
     - 0.69
     - 0.67
   * - trim at +63 (mV)
     - 32.0
     - 34.5
     - 34.2
     - 29.3
   * - hysteresis (mV)
     - 1.37
     - 1.36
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
     - 2.08 / 2.70
     - 2.09 / 2.71
     - 2.09 / 2.71
   * - code pin current (uA)
     - 0.0003
     - 0.0000
     - 0.0000
     - 0.0018
   * - smallest tail Vce, preamplifier / master / slave (V)
     - 0.970 / 0.550 / 0.540
     - 0.885 / 0.496 / 0.485
     - 0.775 / 0.307 / 0.297
     - 1.081 / 0.647 / 0.639
   * - smallest tail Vce of the slicer (V)
     - 0.540
     - 0.485
     - 0.297
     - 0.639
   * - largest Vce / forward Vbc (V)
     - 1.33 / 0.61
     - 1.24 / 0.61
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
0.54 V. The largest hysteresis is read at the full-scale codes, whose fine ramp moves
0.63 mV a decision, about half of the 1.37 mV read at tt. Code 0, on a ramp of 0.31 mV a decision,
reads 0.60 mV.

The smallest input is the smallest group of the toggle run whose decisions all have the
right sign 35 ps and 110 ps after the clock crossing. At ss_hot the master latch regenerates
slowly, so the output crosses zero 38 ps after the clock at 2 mV, and the figure reads
5.2 mV. Every decision is still right 110 ps after the clock down to 0.5 mV
(``doc/failures/slicer-regeneration.rst``).

From ``benches/thdac.sp`` at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - threshold DAC step / full scale (uA)
     - 4.94 / 627.1
   * - threshold DAC INL / DNL (LSB)
     - 0.069 / 0.029
   * - trim DAC step / full scale (uA)
     - 1.24 / 78.1
   * - trim DAC INL / DNL (LSB)
     - 0.053 / 0.105

Start-up
~~~~~~~~

From ``benches/dacbias.sp`` (schematic) at four corners: ``bias`` and ``dacbias`` with the
threshold DAC, trim DAC, cascodes and keep-alive sinks of eight slicers, codes +64 and -32.
vdd and vcc are up before the reference steps from 0 to 100 uA in 0.1 ns. A second run holds
the reference on while vcc ramps. A settling time runs from the reference reaching 100 uA
(or from the end of the vcc ramp) to the last time the line is more than 1 % from its
operating-point value, and the bench fails if a line is outside 1 % at the end of the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``vbdac`` within 1 % after the reference step (ns)
     - 27.0
     - 28.2
     - 32.9
     - 28.0
   * - ``vbcas`` within 1 % after the reference step (ns)
     - 22.1
     - 24.0
     - 27.4
     - 21.1
   * - overshoot ``vbdac`` / ``vbcas`` (%)
     - 0.21 / 0.59
     - 0.32 / 0.81
     - none / none
     - 0.05 / 0.53
   * - reference on during the vcc ramp, ``vbdac`` / ``vbcas`` within 1 % after the ramp (ns)
     - 25.5 / 20.2
     - 27.1 / 22.5
     - 31.4 / 25.5
     - 25.3 / 18.1
   * - overshoot with the reference on during the ramp (%)
     - 0.21 / 0.61
     - 0.33 / 0.90
     - none / 0.04
     - 0.05 / 0.54
   * - DAC node, highest during start-up (V)
     - 0.78
     - 0.85
     - 0.77
     - 0.76

The signoff netlist of ``thdac`` drops the ``.if`` around the MSB units, so in these runs the
6-bit trim DACs carry them too, which is about 12 % more gate on ``vbdac`` than the slicers
have. The same deck run in ngspice from the cells as written gives 24.0, 25.0, 29.2 and
24.8 ns for ``vbdac`` and 21.9, 23.9, 27.0 and 20.9 ns for ``vbcas`` (tt, ss_hot, ss_cold,
ff_cold).

The fine settling was taken from 1.5 us runs of the same load outside the bench (the eight
slicers' devices as one instance scaled by eight, cells as written, 20 ps maximum step).
``vbdac`` came within 0.1 % after 621, 1178, 38 and 170 ns and ``vbcas`` after 116, 477, 44
and 100 ns (tt, ss_hot, ss_cold, ff_cold).

Simulation notes
----------------

- The benches set ``.nodeset v(iref)=1.7 v(vbn)=0.93`` for the bias block. The slicer bench
  also sets the four clock nets of ``clkbuf`` relative to ``vcc``, without which its first
  operating point failed (``doc/failures/slicer-clock-load.rst``).
- The slicer bench sets ``option noopiter`` at every corner but ff_cold, which it tells by
  vcc through ``.csparam``. With a plain Newton start its operating points ran into NaN in the
  self-heating of the bias HBTs and failed at some codes and corners, and at ff_cold gmin
  stepping from zero failed the same way. ``.options`` inside ``.if`` applies at every
  corner.
- The dacbias bench starts from 0 V and ramps vdd and vcc in the transient. An operating
  point with vcc up and no reference is poorly conditioned, because every line then floats.
