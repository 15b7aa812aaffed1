Clock path
==========

The clock path turns the four quadrature 8 GHz phases from the bench into the sampling clock
of both slicer banks and the clock of the first divider. It is three cells:

- ``qbuf`` terminates the four phases and buffers I (ck0 - ck180) and Q (ck90 - ck270).
- ``pi_core`` selects the quadrant, interpolates between I and Q with sixteen type II unit
  cells, and restores the swing with a gain stage and a limiter, all biased by a replica loop.
  It is the leaf cell that will be drawn.
- ``clkbuf`` drives the slicers' 16 latch clock pairs and the first divider at level B.

Phase, INL and swing are taken at the limiter output (``op``/``on``). Every figure below comes
from ``benches/pi.sp`` (pi) or ``benches/clock.sp`` (clock) on the schematic with estimated wire
loads, and names its bench and corner. The few that come from hand-run copies of the clock deck
say so.

Ports
-----

================================  ====  ===========================================================
Port                              Dir   Level and use
================================  ====  ===========================================================
qbuf ck0 ck90 ck180 ck270         in    clock phases, ac-coupled; terminated 49 ohm to a centre tap
                                        one Vbe and 0.2 V under vcc
qbuf ip in qp qn                  out   I and Q, level B (high at vcc less one Vbe), 0.24 V swing
qbuf vbn vcc vss                  --    tail bias, supplies
pi_core ip in qp qn               in    from qbuf
pi_core w0 .. w15                 in    unit k on Q when high; 1.2 V CMOS, static
pi_core qi qq                     in    qi high selects -I, qq high selects -Q; 1.2 V CMOS, static
pi_core op on                     out   limiter output, level A, swing set by the replica (0.3 V)
pi_core ibpi                      in    100 uA sink of ``bias``; the reference resistor sits in
                                        pi_core between vcc and this pin
pi_core vbn vcc vdd vss           --    tail bias, supplies
clkbuf ip in                      in    from pi_core op/on
clkbuf ckp ckn                    out   slicer clock, level B, 0.25 to 0.3 V single-ended;
                                        bank A samples on ckp - ckn rising, bank B on falling
clkbuf cdp cdn                    out   first divider clock, level B, same swing
clkbuf vbn vcc vss                --    tail bias, supplies
================================  ====  ===========================================================

Code map
--------

Code c = 0 to 63 gives quadrant q = c div 16 and k = c mod 16. Units 0 to n-1 sit on Q.

========  ====  ====  =======================
Quadrant  qi    qq    Units on Q
========  ====  ====  =======================
0         0     0     k
1         1     0     16 - k
2         1     1     k
3         0     1     16 - k
========  ====  ====  =======================

A quadrant bit only changes while the input it flips carries no weight. The output phase
rises by 5.625 degrees (1.95 ps) a code.

qbuf
----

The four phases come in ac-coupled and meet 49 ohm rppd legs tied to a decoupled centre tap,
so qbuf sets its own common mode. Each of the I and Q pairs runs at 0.4 mA into 590 ohm loads
hung one Vbe under vcc from a shared diode, so the outputs sit at level B. With about 30 fF of
select-stage input and 100 um of wire, the edge out of qbuf is 28 ps (0 to 100 %, taken as the
20 to 80 % time over 0.6, clock, tt).

pi_core
-------

Quadrant select
~~~~~~~~~~~~~~~

Each of I and Q passes a select stage: a straight and a crossed pair with their own 1.2 mA
tails, of which the code turns one on by switching its base between vbn and ground (thin-oxide
pass gates from the 1.2 V code). A swap at the unit collectors would need a second set of output
cascodes and double the sum-node capacitance, and a pass-gate crossbar in the signal path is too
slow for 8 GHz, so the select is its own stage.

The select stage's loads form two poles of about 25 ps (300 ohm with 75 fF, then 300 ohm into
the 140 fF line along the unit array). They make the I and Q currents near-sinusoidal at the
unit pairs, 87 mV peak differential with a 53 ps edge (clock, tt). The plan asked for a 25 to 31
ps edge at the pairs; see `Edges at the unit pairs`_ for why the pairs see a slower one.

Unit cells
~~~~~~~~~~

Every unit has its own tail for the I pair and for the Q pair, and four cascodes on each pair:
two to the sum node and two dump cascodes to vcc (Pagiamtzis, "Phase Interpolating Circuits",
section 3.3, type II). The weight switch is the choice of cascode, so a deselected pair's
collectors never touch the sum node (the seamless boundary of section 2.1), and the deselected
pair keeps its current. The lines therefore see the same load at every code, which keeps the
shaping poles, and with them the I and Q delays, independent of the code. The price is twice the
tail current of a unit that switches its tail off.

One switched line ``s`` a unit steers both pairs. The I output cascodes and the Q dump cascodes
have their bases on ``s``, the other two on ``vmid`` (vcc - 0.35 V). With w low, a thick-oxide
NMOS is off and ``s`` rests near vcc, so I goes out and Q is dumped; with w high, the NMOS pulls
``s`` to vcc - 0.7 V through an rhigh divider (17 uA) and the roles swap. vmid is a drop across
an rppd and ``s`` a resistor ratio, so the two margins move apart over the corners. The margins
are 0.31 V with w low and 0.36 V with w high (clock, tt). vmid also sags under the base current
of the cascodes that hang on it, most at 105 C, so the margin with w high is least at ss_hot, at
0.22 V (clock, ss_hot), where the boundary shift is 0.20 degree (pi, ss_hot). With margins of
0.18 to 0.19 V a deselected pair leaked into the sum node
(``doc/failures/clock-pi-boundary.rst``). A 150 fF cap to vcc keeps ``s`` an ac ground.

The unit currents are not equal. With near-sinusoidal I and Q, equal units give the familiar
arctangent phase error (steps from 3.6 to 8.1 degrees within a quadrant at tt). The tail
resistors set the units from 1.68 times the 0.2 mA replica unit (units 0 and 15) down to 0.66
times (units 7 and 8), which straightens the steps to 4.5 to 6.7 degrees (pi, tt). The set is
symmetric because quadrants 1 and 3 walk the thermometer backwards. What remains is a slow tilt
of the steps across a quadrant, which no symmetric set can remove.

Sum node, gain stage and limiter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sum node carries 32 output cascode collectors, 80 um of wire and the gain stage's input. Its
load is 46 ohm, which gives a node time constant of 4.9 ps (clock, tt), taken from a test current
into ``yp``. The bench also prints the line-to-sum time constant, which includes the unit pairs'
own response (6.3 ps, clock, tt). The gain stage
and the limiter each run five replica units (1.0 mA) into a load of one fifth of the replica
load, so both swing 0.3 V. The limiter's output swing therefore equals the reference drop
whenever it switches fully.

Replica bias
~~~~~~~~~~~~

A replica of one unit in its on state (tail, pair device at the line high level, output cascode)
drives a 1.5 kohm load. The reference is the 100 uA ``ibpi`` sink through a 3 kohm rppd, so both
drops are 0.3 V and track each other over the rppd corner (section 3.2.1). An NMOS pair compares
the two nodes, its PMOS mirror sources into a 0.26 pF node ``m``, and an emitter follower from
``m`` drives ``vbpi``, the base line of every unit tail, the gain stage, the limiter and the
replica. The follower carries the tails' base current so the amplifier sees only its own load.

``m`` is the dominant pole of the loop. The next poles are the follower into ``vbpi`` (0.22 pF
and the tail bases) and the PMOS mirror, whose 30u/0.5u devices keep its Vsg near vcc - m, so
both mirror sides see the same Vds, on a small gate. The loop gain below comes from a hand-run
copy of the clock deck with the loop opened at the follower base (1 GH in series, driven through
1 F), on the schematic, and is not part of the bench. A hand-run copy of the bench's supply step
at ss_cold shows the same damping: one undershoot of 0.7 mV after a 14 mV peak.

==========  ==============  ===============  ==================  ===============
Corner      DC loop gain    Unity gain, MHz  Phase margin, deg   Static error, %
==========  ==============  ===============  ==================  ===============
tt          54              184              68                  -0.78
ss_cold     60              185              68                  -3.56
ff_cold     55              234              66                  0.41
ss_hot      44              131              72                  -1.47
==========  ==============  ===============  ==================  ===============

The static error is the bench's loop error before the supply step (clock). The first cut had
0.94 pF on ``m``, 60u/1u mirror devices, 0.6 pF on ``vbpi`` and a 2 kohm follower collector
resistor: 38 to 69 MHz at 73 to 78 degrees and a DC gain of 60 to 95 in the same loop-gain run.
Its bandwidth was not the problem, its slew was. The NMOS pair is linear over almost 1 V, so at
the full 0.3 V error it steers only about two thirds of its 100 uA, and on 0.94 pF ``m`` rose at
0.04 V/ns. From the operating point without the reference its limiter swing took 7 to 13 ns to
settle after the reference arrived (table below), and longer from a discharged ``m``. The
smaller node costs some DC gain: the static error moved from -2.83 to -3.56 % at ss_cold and
from -0.04 to 0.41 % at ff_cold (loop error after power-up, clock).

Start-up
~~~~~~~~

The loop has two start-up paths. One is the amplifier: while the replica carries less than its
target, the NMOS on the replica side takes more of the tail current and the mirror pushes it
into ``m``. The other is ``XQk``, an HBT follower from vcc into ``m`` with its base on the replica
load ``rl``. While the replica carries well under its target, ``rl`` sits near vcc and ``XQk``
pulls ``m`` to one Vbe under it, with milliamperes at first, so ``m`` follows vcc as it ramps. As
the replica current comes up, ``rl`` falls and ``XQk`` turns itself off. At the target ``rl`` sits
0.2 to 0.6 V above ``m``. The first follower was a thick-oxide NMOS, which held ``m`` about 1.1 V
under ``rl`` at ss_cold. During a power-up ramp that left the bias line follower over 1.6 V Vce
(``doc/failures/powerup-vce.rst``). The loop-gain table above was taken with the NMOS, which the
loop-gain run showed to change neither the DC gain nor the static error (tt, ss_hot). It has not
been run again with the HBT.

Without the reference, the standby bias of ``bias`` gives ``ibpi`` 42 to 75 % of its current
(``doc/blocks.rst``), and the loop settles on that. There is no state with the tails off, and
the loop starts from a partly biased core when the reference arrives. A ramp of vcc from 0 V for
every block, with vdd and the reference current present, and a 50 mV step of the core supply
are run at every corner in ``benches/clock.sp`` (``doc/failures/clock-power-up.rst``), and so is
a step of the reference itself.

The start-up run steps iref from 0 to 100 uA in 0.1 ns from the operating point without it, with
the clocks running (see `Bench sources and loads`_). ``pi_startup_ns`` is the time from iref
reaching 100 uA to the first clock period after which every period's peak-to-peak swing of
``op`` - ``on`` stays within 10 % of the final swing. The bench prints no figure if the final
swing is more than 20 % away from twice the reference drop, or if it settles less than 4 ns
before the run ends. ``pi_startup_reference_ns`` is the same time for the reference drop
(vcc - ``ibpi``), averaged over each period.

==============================  =======  =======  =======  =======
Figure                          tt       ss_cold  ff_cold  ss_hot
==============================  =======  =======  =======  =======
pi_startup_ns                   4.16     7.41     2.28     3.28
pi_startup_reference_ns         4.03     6.78     3.16     3.41
pi_startup_overshoot_pct        12.8     23.5     9.7      11.6
NMOS start-up follower          4.28     4.28     4.28     3.53
first cut, pi_startup_ns        9.16     11.03    7.03     12.66
==============================  =======  =======  =======  =======

The first three rows are from the clock bench with the HBT start-up follower and the standby
bias, so the run starts from vbn at 42 to 75 % of its level. The fourth is ``pi_startup_ns``
from the same bench with the NMOS follower and no standby bias. The last row is the same run
with the first cut
of pi_core (0.94 pF, no start-up follower), in hand-run copies of the clock deck, the ss_cold and ss_hot
runs lengthened to 40 ns because the 15 ns run ends before the swing settles.

With the standby bias the reference settles later at ss_cold (6.78 ns against 3.78 ns) and the
swing overshoots by 23.5 % there; this has not been traced yet. The paragraphs below describe
the runs with the NMOS follower.

The reference is the limit at tt, ss_cold and ff_cold. The 100 uA step makes the beta helper in
``bias`` overshoot ``vbn``, and the 0.3 V reference drop rings between about 0.2 and 0.5 V (tt)
before it stays within 10 %. The loop follows the reference, so the swing settles when the
reference does, within half a nanosecond either way. At ss_hot the reference settles in 1.5 ns
and the loop's own time shows. When ``vbn`` comes up, the diode node of the mirror must fall
about 0.55 V before the amplifier pushes, and the follower's own 100 uA sink turns on, so the tails
first drop from half their current to a tenth. The rest is the linear approach at the loop's
lowest bandwidth. The 31 % overshoot at ff_cold is the reference's, which swings between 68 and
164 % of its final value there.

A 0.6 pF capacitor from the iref node to ground in ``bias`` removed the ring in a hand-run copy
of the bench at tt (reference within 10 % in 1.78 ns, swing in 3.53 ns), but ``bias`` is not
changed here. Until it is, a lane must wait about 5 ns after the reference before it trusts the
clock swing. A start-up current sensed at the tails was tried first and overshot
(``doc/failures/clock-pi-startup-current.rst``).

clkbuf
------

A 1.6 mA predriver with 178 ohm loads (0.275 V, so 0.25 to 0.3 V over the rppd corners) drives
two pairs of emitter followers. The slicer followers sink 2 mA each, enough to pull 16 latch
clock pairs and 300 um of wire a side through a 17 ps edge (20 to 80 %, clock, tt); the divider
followers sink 0.5 mA. Each sink has a collector resistor so that its Vce stays under 1.6 V at
ff_cold, where the output sits at vcc less one Vbe.

Edges at the unit pairs
-----------------------

The plan set a 25 to 31 ps edge (0 to 100 %) at the interpolator pairs so that neighbouring
phases overlap without a deep dip in amplitude at mid-quadrant codes (Pagiamtzis, "Phase
Interpolating Circuits", section 3.3). qbuf delivers that edge into the select stage (28 ps,
clock, tt). At the unit pairs themselves we chose a slower, near-sinusoidal waveform (53 ps,
clock, tt), for two reasons taken from transistor runs of a first cut with a 12 ps pole at the
pairs (``doc/failures/clock-pi-edges.rst``):

- With trapezoid-like currents the S-shaped phase error depends on the edge rate, which moves by
  about 20 % over the corners. One weight set left 5 degrees at ss_hot and 14 degrees at
  ff_cold within a quadrant.
- RC edges are asymmetric, which adds a tilt that symmetric weights cannot correct.

The price is the amplitude dip the plan wanted to avoid: the sum node falls to about 0.75 of its
end value at mid-quadrant codes. A single limiter could not restore it at ss_hot (swing error
22 %, ``doc/failures/clock-pi-limiter.rst``), so a gain stage precedes the limiter. The core
therefore ends in one limiting stage as planned, with one more CML stage ahead of it.

Delay for the sampling-instant table
------------------------------------

``benches/clock.sp`` times the path from the bench's ck0 crossing (the source EMF crossing its
mid level rising) to the rising crossing of ckp - ckn at the slicer load, stage by stage so that
no period is lost. The path delay is the total less the code's own phase (31.25 ps per 16 codes).

==========  ==========  ==========  ==========  ==========  ================
Corner      Code 0, ps  Code 16     Code 32     Code 48     Path delay, ps
==========  ==========  ==========  ==========  ==========  ================
tt          75.2        105.9       137.6       168.5       74.7 to 75.2
ss_cold     81.9        113.6       144.8       175.0       81.3 to 82.4
ff_cold     64.0        94.6        125.9       157.5       63.3 to 64.0
ss_hot      89.8        121.5       152.5       183.0       89.2 to 90.2
==========  ==========  ==========  ==========  ==========  ================

The path delay is about 75 ps (clock, tt), well above the 15 to 40 ps the plan assumed, and it
moves by 27 ps between corners, from ff_cold to ss_hot (clock). The sampling-instant table must
take it from this bench or from the slicer run, not from the plan.

Bench sources and loads
-----------------------

- Clock phases: trapezoids of 500 mVpp EMF with 20 ps edges (0 to 100 %) behind 50 ohm,
  ac-coupled through 9.6 pF (cap_cmim, 80 by 80 um). The coupling caps start at the sources' mean
  value. ck0 crosses rising at 15 ps plus whole periods.
- Runs settle for three periods and measure the fourth; the phase then agrees with a 1 ns run
  within 0.5 degree.
- Slicer load in ``clock.sp``: 16 HBT pairs (Nx=1 a side, 0.8 mA tails) with collectors on
  vcc-domain resistors, half of them swapped for bank B, plus two pairs for the divider. The
  300 um of wire a side is in clkbuf. ``pi.sp`` replaces the pairs by 210 fF a side to keep its
  68 transients short; the limiter sees clkbuf itself in both.
- clkbuf alone is driven from level-A pulses of 0.3 V with 20 ps edges behind 300 ohm.
- The clock bench's supply-step and power-up runs hold the clocks still at their mean, the
  charge the coupling caps start with (``doc/failures/clock-loop-step-start.rst``).
- The start-up run in ``clock.sp`` begins at the operating point without the reference and steps
  iref from 0 to 100 uA between 1 and 1.1 ns. qbuf's centre tap falls from its unbiased level
  (1.88 V, tt) to its biased one (1.51 V, tt). Each clock source sits on a level source that moves
  between the two operating-point values of the tap from 1 to 1.2 ns, so the coupling caps carry
  the same charge before and after. The clocks start toggling at 1.255 ns, once the tap has
  arrived, each from its mean: a clock that toggles while the tap is off its level is rectified
  by qbuf's input pairs and leaves the caps charged. The sources pull the tap down faster than its
  own 2 kohm would, so the caps supply the charge of its 0.94 pF and the tap ends 5 to 9 mV above
  its operating point (``pi_startup_tap_error_mv``, clock); that relaxes through 2 kohm into the
  four 9.6 pF caps, about 80 ns. The run is 15.1 ns long with a 5 ps maximum step; 2 ps gave the
  same start-up time at tt (hand run).
- The pi bench needs no such level: every one of its runs starts at an operating point with the
  reference present and the caps preset to the sources' mean, so the tap never moves.
- Both benches start every run from top-level operating-point guesses. The select-stage
  guesses follow the quadrant bits, the values are refitted from the first operating point of
  the corner, and the circuit is reparsed before every run
  (``doc/failures/clock-pi-guesses.rst``). Both benches use KLU, and the pi bench adds a 1 pS
  shunt on every node for one operating point at ss_hot (``doc/failures/clock-pi-klu-op.rst``).
- The pi bench took 452 s of CPU at tt, 361 s at ss_cold, 484 s at ff_cold and 481 s at
  ss_hot, where every operating point needs gmin stepping, and the clock bench 323, 355, 397 and
  396 s, of which the start-up run is about 80 s. The machine was busy with other runs, which
  can make the same run take up to half as long again.

Power and size
--------------

=========  ==========  ==========  ======================================================
Cell       vcc, mA     vdd         Devices
=========  ==========  ==========  ======================================================
qbuf       0.90        none        9 HBT, 12 rppd, 1 cap_cmim
pi_core    11.4        leakage     251 HBT, 21 thick-oxide and 12 thin-oxide MOS,
                                   95 resistors, 27 cap_cmim
clkbuf     6.60        none        11 HBT, 11 rppd
=========  ==========  ==========  ======================================================

qbuf and pi_core together draw 30.8 mW (clock, tt) against their 35 mW share. clkbuf takes
16.5 mW of the 35 mW shared with the dividers. The sixteen units are 224 of the core's HBTs.

Notes for the lane
------------------

- pi_core carries no operating-point guesses, and neither will its extracted netlist. From zero,
  Newton does not reach its operating point at tt, and the other corners need gmin stepping. A
  deck that holds pi_core must give top-level guesses (``.nodeset``) at least for the select
  stages' line and tail nodes (``ao``, ``bo``, ``tse``) and for the loop's ``vbpi`` and ``m``.
  The select nodes follow the quadrant bits, and the off pair's common emitter floats about
  0.5 V above the on pair's, so ``benches/pi.sp`` sets them from the quadrant bits and reparses
  the circuit for every code. qbuf needs no guesses.
- At 105 C every npn13G2 operating point needs gmin stepping in this kit, even that of a single
  device over its emitter resistor, with or without self-heating. A single device needs it from
  about 80 C, and not at 60 C.
- The select stage passes vbn to its tail bases through thin-oxide PMOS whose well is on vbn,
  their own source. On vdd, that well diode clamped vbn to about 0.7 V while vdd was down and
  vcc up. With vdd held at 0 and vcc up, vbn ends the 15 ns deck at 1.00 V (ss_cold) and 0.94 V
  (ff_cold), and no block draws more than 100 uA from vdd (``powerup``, schematic). No terminal
  pair exceeds 1.32 V in any state.
- The code inputs must be static; a unit's switch line settles with a time constant of about
  4.3 ns (29 kohm and 150 fF).
- The switch line capacitors and the cascode mid level capacitor go to vcc, not vss. Both are
  ac grounds for the cascode bases either way, but to vss the lines lagged vcc by up to 6 ns
  after a power-up ramp (whole lane at tt), which kept the interpolator's output down long after
  its loop was up.
- Without the reference, pi_core idles on the standby bias (see `Start-up`_). After a step of the reference, the limiter swing stays within 10 % of its final
  value from 3.5 to 4.3 ns on (clock), set at tt, ss_cold and ff_cold by the ringing reference
  drop of ``bias``. A lane that steps iref must wait at least that long, plus the settling of its
  own, more heavily loaded ``vbn``, before it trusts the clock swing.

Results
-------

Bench ``pi`` (64 codes, limiter output loaded by clkbuf; INL against the least-squares line,
rising and falling edges both counted):

==========================  =======  =======  =======  =======  ===========
Figure                      tt       ss_cold  ff_cold  ss_hot   Limit
==========================  =======  =======  =======  =======  ===========
nonmonotonic_steps          0        0        0        0        0
inl_deg                     2.31     2.61     4.08     2.87     14 (aim 7)
swing_error_pct             3.94     1.78     5.72     5.59     10
boundary_shift_deg          0.015    0.017    0.005    0.195    1
==========================  =======  =======  =======  =======  ===========

Bench ``clock``, with the smallest Vce over every tail and the largest over the devices nearest
the 1.6 V limit:

==============================  =======  =======  =======  =======
Figure                          tt       ss_cold  ff_cold  ss_hot
==============================  =======  =======  =======  =======
qbuf edge, ps (0 to 100 %)      28.7     31.3     22.7     32.1
edge at unit pairs, ps          52.7     51.6     55.2     49.3
amplitude at unit pairs, mV     89       78       109      69
sum node time constant, ps      4.9      5.8      4.0      5.9
line to sum, ps                 6.4      7.2      5.1      8.2
clkbuf swing, V                 0.284    0.305    0.259    0.295
clkbuf edge, ps (20 to 80 %)    17.3     19.5     14.4     19.9
clkbuf delay, ps                9.2      10.7     7.2      12.0
delay, code 0, ps               75.2     82.0     64.0     89.8
delay, code 16, ps              105.9    113.6    94.6     121.4
delay, code 32, ps              137.6    144.9    125.9    152.5
delay, code 48, ps              168.5    175.0    157.4    182.9
qbuf vcc, mA                    0.90     0.90     0.90     0.90
pi_core vcc, mA                 11.55    11.27    11.67    11.44
clkbuf vcc, mA                  6.62     6.60     6.62     6.61
smallest tail Vce, V            0.48     0.23     0.57     0.45
largest HBT Vce, V              1.40     1.29     1.52     1.27
switch margin, w low, V         0.31     0.32     0.30     0.28
switch margin, w high, V        0.36     0.29     0.45     0.22
loop error before the step, %   -0.82    -3.59    0.38     -1.46
loop step peak error, mV        12.3     12.8     12.2     11.3
loop step settling, ns          1.82     2.09     1.64     1.37
loop error after power-up, %    -0.83    -3.59    0.39     -1.43
start-up to 90 % swing, ns      4.16     7.41     2.28     3.28
reference within 10 %, ns       4.03     6.78     3.16     3.41
start-up overshoot, %           12.8     23.5     9.7      11.6
start-up final swing, V         0.629    0.667    0.578    0.662
tap after start-up, mV          2.2      3.7      1.4      3.1
==============================  =======  =======  =======  =======

The largest HBT Vce at ff_cold was 1.57 V, on the bias line follower, whose collector resistor
is 1 kohm so that it does not saturate while it charges ``vbpi`` at start-up. A 10 kohm bleed now
puts 0.2 V more across that resistor, and the largest is 1.52 V. With the power-up changes in
pi_core and ``bias`` (``doc/failures/powerup-vce.rst``) the loop's settling after the supply step
went from 0.78 to 1.05 ns to 1.37 to 2.09 ns while its peak fell by 1 to 2 mV; the cause has not
been traced. The loop rows come from
runs that hold the clocks at their mean; the same rows of the first cut, measured with the clocks
held at one polarity, read -0.98, -2.41, -2.04 and -1.78 % before the step, 13.5, 8.5, 8.5 and
10.1 mV of peak and 5.3, 6.0, 4.4 and 2.7 ns of settling (clock, tt, ss_cold, ff_cold, ss_hot).
The sum node time constant was first taken by driving the node through its loads from the core
supply (4.0 ps at tt). That drive also bootstrapped the gain stage's input, and once the cascode
bases were tied to vcc through their capacitors it moved the bases as well (5.4 ps at tt), so the
bench now injects a test current into ``yp``. By that measure the node is 5.8 and 5.9 ps at the
slow corners, over the 5 ps that the plan sets for the extracted core; the pi rows hold on the
schematic, and ``signoff/pending`` keeps the figure open.

At ss_cold the unit tails reach 0.23 V at the bottom of the line swing, under the 0.3 V that
``doc/blocks.rst`` allows a tail. The pi rows still hold there.
