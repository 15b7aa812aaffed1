CMOS end
========

The CMOS end turns the eighteen 2 Gb/s level-A streams and the 2 GHz clock from dmx2 into
8-bit words at 250 MHz for the logic. Nineteen identical ``c2c`` convert the streams and the
clock to 1.2 V CMOS, eighteen ``des8`` shift each stream into an 8-bit word, and one ``div8``
divides the clock by eight, drives the clock and load-strobe spines to all eighteen ``des8``
and gives the logic its word clock. Every figure below is from the schematic with estimated
wire loads.

Converter
---------

Design
~~~~~~

The level shift has no active part in the signal path. Each input drives an emitter follower
(5 uA) and a 0.57 divider of rhigh resistors to vss, and a 28 fF capacitor from the input
straight to the divider tap carries the edges at the same ratio. The divider puts the pair
gates at 0.72 to 1.04 V over the corners with a swing of 0.15 V, which is the window in which
the pair keeps its drain-source voltage at ss_cold (tail) and at ff_cold (diode side). A
divider is also safe with no bias at all: with both inputs at vcc the gates stay under 1.1 V.

The gates drive two NMOS pairs on one NMOS tail (about 220 uA, biased from ``vbn`` by an 8 uA
HBT sink and a PMOS-NMOS mirror). An HBT tail needs 0.3 V and does not fit under 1.14 V
(``doc/failures/cmos-c2c-diode-headroom.rst``). Each pair has a PMOS mirror load and gives one
full-swing node; the two halves are crossed, so the nodes are complementary. Two inverters
follow each node, and a keeper of nearly the buffer's strength ties the two second-stage
outputs. Each output edge is then the mean of a rising and a falling half edge, which removes
the corner-dependent skew of a single half (``doc/failures/cmos-c2c-duty-cycle.rst``). A 2/5 um
inverter drives the output.

=====  ====================================================================
Port   Description
=====  ====================================================================
ip in  level-A input pair from dmx2; o is high when ip is above in
o      1.2 V CMOS output
vbn    tail bias from ``bias``
vcc    followers only, 10 uA
vdd    everything else
vss    ground
=====  ====================================================================

Loads
~~~~~

Each input presents the follower base and the 28 fF edge capacitor in series with about 20 fF
at the divider tap. The output is sized for 200 um of wire (40 fF) and one 1:8 input. The clock
converter drives the ``div8`` clock pin, a 2/4 um inverter, through the same wire.

Results
~~~~~~~

From ``benches/c2c.sp`` (schematic): one converter on a 30-bit PRBS7 stretch and one on the
2 GHz clock, each behind a level-A driver (300 uA, 910 ohm) fed by a 50 ohm PWL source with
40 ps edges, each loaded with 40 fF and the first two stages of a 1:8 input. Delays run from
the input differential zero crossing to vdd/2 at the output; the data delays are the mean over
14 edges, and the jitter is the spread over the same edges.

=========================  ======  ======  =======  =======
Figure                     tt      ss_hot  ss_cold  ff_cold
=========================  ======  ======  =======  =======
data delay, rise (ps)      310     382     357      273
data delay, fall (ps)      310     389     370      263
data jitter (ps)           6       8       16       17
output rise 10-90 (ps)     76      113     102      52
output fall 90-10 (ps)     81      121     107      64
clock delay, rise (ps)     312     364     352      280
clock delay, fall (ps)     299     365     355      252
clock duty (%)             47.6    50.1    50.6     45.1
clock duty error (ps)      -12     0       3        -24
data vdd current (uA)      385     364     335      421
data vcc current (uA)      10      9       6        12
clock vdd current (uA)     669     598     568      778
data power (mW)            0.49    0.44    0.40     0.56
clock power (mW)           0.83    0.70    0.66     1.01
thin-oxide spread (V)      1.24    1.19    1.21     1.31
largest HBT Vce (V)        0.99    0.92    1.07     1.02
=========================  ======  ======  =======  =======

The delay spread over the corners is 126 ps on data and 113 ps on the clock. Data and clock
pass identical cells with the same load, so the spread moves both together. The duty error is
the clock's high time less half the period, from the average of the output over 20 cycles.

At tt the nineteen converters take 18 x 0.49 + 0.83 = 9.6 mW, within the 10 mW budget.

Device voltages
~~~~~~~~~~~~~~~

The thin-oxide spread is the highest less the lowest voltage of any thin-oxide node over the
whole run, so it bounds every terminal pair. At ff_cold it is 1.31 V, set by the output's
overshoot above the 1.26 V rail, under the 1.32 V limit with little margin. The bench also
solves three static states of the data converter at each corner:

- bias off (no reference current, so both inputs sit at vcc): the gates stay at 1.09 V and
  the spread is the vdd rail, 1.26 V at ff_cold;
- vdd off with vcc and the bias on: the spread is 1.06 V at ff_cold (gates over a dead vdd
  domain);
- vcc off with vdd on: only vdd is present, 1.26 V at ff_cold.

A supply ramp of vcc faster than about 10 ns would pass through the edge capacitors and lift
the gates by up to 0.57 of the ramp; it is not simulated.

1:8
---

Design
~~~~~~

Each ``des8`` is a shift register of eight positive-edge true single-phase clock flip-flops
and an output register of eight static master-slave flip-flops. The shift register runs on the
2 GHz clock, and the output register loads on the rising edge of the strobe ``ld``, once every
eight clock cycles. ``q0`` is the oldest bit and ``q7`` the newest: after a load, ``q7`` holds
the bit taken on the last clock edge before the strobe and ``q0`` the bit taken seven edges
earlier.

The clock reaches the flip-flops six inverters after the ``div8`` clock pin (four in ``div8``,
two in ``des8``), so the data input passes six inverters of about the same fan-out before the
first flip-flop (``doc/failures/cmos-des8-clock-depth.rst``). The data path is 15 to 30 ps
longer than the clock path at every corner. The strobe is buffered to both phases by three
inverters.

================  ==============================================================
Port              Description
================  ==============================================================
d                 stream from its converter, 1.2 V CMOS
ck                2 GHz clock from the ``div8`` spine (``ckd``)
ld                load strobe from ``div8``; the words load on its rising edge
q0 .. q7          word, q0 oldest; static outputs
vdd vss           1.2 V and ground
================  ==============================================================

The ``ck`` and ``ld`` pins are 1/2 um and 0.7/1.4 um inverters, and ``d`` is 0.7/1.4 um.

Divider
-------

Design
~~~~~~

``div8`` counts with four true single-phase flip-flops in a twisted ring (a Johnson counter),
all clocked by the buffered clock ``cki``. Each stage takes the outputs of other stages, which
settle one clock-to-output delay after the rising edge, so every stage has the rest of the
period as setup. The ring steps through eight states, 0000, 1000, 1100, 1110, 1111, 0111, 0011
and 0001 (q1 to q4). The fourth stage takes q3 and (qb1 or q2), the gate merged into its first
stage. That leaves the eight-state cycle as it is and brings each of the other eight states
onto it within five clock periods, so the divider needs no reset. q4 is q3 one period later
and is passed by a clocked-inverter latch, open while the clock is low, to the falling edge
(``doc/failures/cmos-div8-retiming-race.rst``). The ring replaced a ripple of three toggle
stages, whose last edge reached the retiming flip-flop only 85 ps before it sampled at ss_hot
(``doc/failures/cmos-div8-retiming-margin.rst``). The strobe and the clock leave through
identical three-stage drivers (a final stage of 36/90 um) at the end of their 1 mm spines, one
strong driver each rather than a tree. All wide devices have fingers of 4 um at most
(``doc/failures/cmos-div8-spine-fingers.rst``).

The latch drives the strobe chain and the word clock directly, and its output floats while it
is closed, so its 6 um PMOS pair must take that node to the rail in the 250 ps it is open. In
a deck of the divider alone on an ideal 2 GHz clock (schematic) the node reaches 1.14 V at
ss_hot, 1.17 V at ss_cold and 1.01 V at ss_hot with vdd at 1.08 V before the latch closes.

From the clock pin to a ``des8`` strobe the falling clock edge passes about as many stages as
the rising edge does to a shift-register output, so the local strobe comes half a period after
the shift. The table below is from a copy of ``benches/demux8.sp`` that writes the waveforms of
both 1:8s for start count 0 (schematic). Times run from the rising edge of the local clock at a
1:8 at mid-swing. Setup is the strobe's delay less the latest shift-register output, and hold is
the earliest output after the next clock edge less the strobe's delay.

=================================  =======  =======  =======  =======
Figure                             tt       ss_hot   ss_cold  ff_cold
=================================  =======  =======  =======  =======
local strobe rises (ps)            340-349  415-424  396-410  298-313
shift register settles (ps)        58-131   80-186   80-179   44-98
output register setup, min (ps)    210      231      222      203
output register hold, min (ps)     209      161      173      231
=================================  =======  =======  =======  =======

``clk250`` falls when ``ld`` rises. The logic takes the words on the rising edge of ``clk250``,
half a word period (2 ns) after the outputs change.

================  ==============================================================
Port              Description
================  ==============================================================
ck                2 GHz clock from the clock converter
ld                load strobe to the eighteen ``des8``, 250 MHz; loads on rising
clk250            word clock to the logic, 250 MHz; falls when ld rises
ckd               2 GHz clock spine to the eighteen ``des8`` ``ck`` pins
vdd vss           1.2 V and ground
================  ==============================================================

The benches name the ring's states by a count c that falls by one on every clock edge. Count c
is state k = 2 - c (mod 8) of the list above, in which stage i is high when k - i (mod 8) is
below 4. With the count at c before the first clock edge, the first strobe follows clock edge
c + 1 (mod 8), and every strobe after it follows eight edges later. All eighteen ``des8`` take
the same strobe, so their words stay in step whatever the start state.

Handoff to the logic
--------------------

The outputs change after the falling edge of ``clk250`` and are stable until the next falling
edge 4 ns later. The logic captures them on the rising edge. ``benches/demux8.sp`` (schematic)
measures the delay from the falling edge of ``clk250`` (vdd/2 at the ``div8`` pin, 30 fF load)
to every output that changes (vdd/2 at the ``des8`` pin, 15 fF load).

=========================  ======  ======  =======  =======
Figure                     tt      ss_hot  ss_cold  ff_cold
=========================  ======  ======  =======  =======
bit errors                 0       0       0        0
bits checked               320     320     320      320
output delay, min (ns)     0.243   0.340   0.328    0.176
output delay, max (ns)     0.302   0.423   0.417    0.219
margin to capture (ns)     1.698   1.577   1.583    1.781
=========================  ======  ======  =======  =======

The margin is the 2 ns half period less the largest output delay. The logic's own clock
insertion delay and input setup come out of it.

Power
-----

From ``benches/des8_energy.sp`` (schematic): eighteen ``des8`` and one ``div8`` clocked as in
the lane, by an ideal 2 GHz level-A clock through the ck2 stage of ``dmx2``, a ``c2c`` on
supplies of its own, the lane's 45 fF and the ``div8`` clock pin, with ``bias`` for ``vbn``.
Each stream is a different stretch of one PRBS7 pattern from an ideal source of vdd swing
through 50 ohm and 40 fF of wire, with 50 ps edges. The loads are the two 1 mm spines (200 fF
each) and the logic's estimates (15 fF on every output, 30 fF on ``clk250``). The divider
starts from count 5, so the window covers the same bits at every corner.

============================  ======  ======  =======  =======
Figure                        tt      ss_hot  ss_cold  ff_cold
============================  ======  ======  =======  =======
power (mW)                    12.88   11.25   11.23    14.64
window (ns)                   8.003   8.000   8.002    8.004
ring setup, min (ps)          349     294     298      389
strobe latch setup, min (ps)  96      57      63       124
CPU time (s)                  470     405     444      532
============================  ======  ======  =======  =======

``power_mw`` is the mean current of the bench's vdd source over two word periods (from the
first rising edge of ``clk250`` after 11.5 ns to the third), times vdd. That source feeds the
eighteen ``des8`` and the ``div8`` and nothing else, so the figure is their whole supply power
with the spines, the word outputs and ``clk250`` charged from it, and nothing is scaled. The
converter's supply is left out, because the lane already counts that converter in its own
supply power, and so is the charge into the ``d`` pins and their wires, which the data
converters supply in the chip. The lane must therefore load each data converter output with
its wire and a 1:8 input before it adds ``power_mw`` to its own supply power for the energy
per bit.

``div8_sample_margin_ps`` (ring setup) is the shortest time from an edge of any ring output to
the next rising edge of ``cki``, and ``div8_latch_margin_ps`` (strobe latch setup) the
shortest time from an edge of q4 to the next falling edge of ``cki``, both over three edges of
each output from the start of the window. A late q4 would delay the strobe latch's output
rather than move it by a period. In a copy of the bench that keeps the converter at 1.14 V and
puts the divider and the 1:8s at 1.08 V, below the specification's range (ss_hot, schematic),
the ring setup is 267 ps, the strobe latch setup 56 ps and the window 8.002 ns.

With the ripple divider the bench gave 12.78, 11.09, 11.10 and 14.53 mW, and its earlier ideal
clock (vdd swing through 50 ohm and 40 fF, schematic) 12.80, 11.15, 11.12 and 14.55 mW.

The bench starts from zero supplies in one transient, as the lane does, because no operating
point of the deck is found (``doc/failures/cmos-des8-converter-clock.rst``). The clock is held
until ``vbn`` is up, the converter's pair gates are held at their divider level until 4 ns,
and the divider's ring is held at count 5 while ck is low until 6.75 ns. The window starts
about 8 ns after the clock.

The rising edges of ``clk250`` follow the falling edges of ck. The few ps by which the window
exceeds 8 ns follow the converter's high time, which still grows by a few ps over the window
(``doc/failures/cmos-div8-retiming-margin.rst``). With the ripple divider the window was
8.058 ns at ss_hot.

Benches
-------

===========================  ======================================================
Bench                        What it checks
===========================  ======================================================
``benches/c2c.sp``           delays, jitter, duty, currents and device voltages above
``benches/demux8.sp``        two streams through converters, two 1:8s and the shared
                             divider, from four divider start states; bit errors,
                             bits checked and output delays
``benches/des8_energy.sp``   supply power of the eighteen 1:8s and the divider,
                             clocked through the clock converter, and the
                             setup of the divider's ring and strobe latch
===========================  ======================================================

In ``demux8`` stream A has its bits centred 60 ps before the clock edge at the converter
inputs and stream B 60 ps after it, the two ends of the dmx2 alignment. The clock starts after
1.5 ns at rest. Each of four transients sets the divider to a different count (7, 0, 1, 2) by
``.ic`` on its storage nodes. The words are read at the rising edge of ``clk250`` and compared
with the sent bits at the alignment that the start count gives, five words per stream and
start state, 320 bits in all. A word that comes at any other alignment, or differs between
the streams, counts as errors.
