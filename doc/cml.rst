Current-mode logic
==================

The logic between the slicers and the converters is HBT current-mode logic on vcc, built from
one latch cell. Each bank's three thermometer bits pass a Gray decoder, dmx1 splits the four
8 Gb/s data streams and the two error streams at 4 GHz, and dmx2 splits them again at 2 GHz.
Two dividers make the 4 GHz and 2 GHz clocks from clkbuf's 8 GHz divider output. All signals
between blocks are at level A (0.28 V swing under vcc) and all clocks into latch clock pairs are
at level B, as set in ``doc/blocks.rst``.

Latch
-----

``cml_latch`` is the usual two-level latch: data and regeneration pairs on top, driven at level
A, and the clock pair below, driven at level B. It is transparent while ckp - ckn is high. The
tail is ``units`` copies of the bias unit (100 uA each), and each load is 2.8 kohm divided by
``units``, so the swing is 0.28 V at any size. There are seven HBTs and three resistors.

=====  =====================================================
Port   Description
=====  =====================================================
dp dn  data in, level A
ckp    clock, level B; transparent while ckp - ckn is high
ckn
qp qn  output, level A
vbn    tail bias from ``bias``
=====  =====================================================

The latch is used at three sizes: 6 units in the dividers and dmx1, 2 units for the inner latches
of dmx2, and 3 units for the dmx2 latches that drive the converters.

Dividers
--------

``cmldiv ckp ckn ip in qp qn iap ian vbn vcc vss`` is two latches in a loop, the second fed back
crossed. I changes just after each rising edge of ckp - ckn and Q just after each falling edge, so
Q lags I by a quarter of the output period. Both come out at level B through emitter followers,
and I is also brought out at level A (iap, ian) from its latch, for a pair that must not sit at
level B under its own load. Every
follower sink has 0.2 V across a collector resistor, because a plain sink reaches 1.6 V at
ff_cold (``doc/failures/cml-follower-sink.rst``). There is no reset.

==========  ======================================================================
Parameter   Use
==========  ======================================================================
units       latch tail units
ifollow     sink units of each I follower
qfollow     sink units of each Q follower
==========  ======================================================================

===============  =======================  ============  =====  =======  =======
Instance         Clock in                 Out           units  ifollow  qfollow
===============  =======================  ============  =====  =======  =======
8 to 4 GHz       clkbuf cdp, cdn          I4, Q4        6      6        6
4 to 2 GHz       Q4 inverted (ckp = qn)   I2 (Q2 idle)  4      7        1
===============  =======================  ============  =====  =======  =======

I4 and Q4 each drive the eight dmx1 latches of one bank, and Q4 also clocks the second divider.
I2 drives the 44 latches of dmx2, and its level-A twin drives the ck2 buffer. Q2 is not used,
so its followers carry one unit only. The clock wires are counted in dmx1 and dmx2 (250 um for
each 4 GHz phase, 400 um for the 2 GHz clock).

Gray decoder
------------

``gray`` forms MSB = t2 with one buffer pair and LSB = t1 xor t3 with a Gilbert cell. t3 drives
the lower pair through its own followers at level B, and t1 drives both upper pairs at level A.
The MSB pair has a 0.2 V emitter resistor above its tail, so that the tail stays under 1.6 V with
its pair driven at level A. The XOR runs at 0.9 mA and the buffer at 0.6 mA, because 0.5 mA missed
the 15 ps budget (``doc/failures/cml-gray-delay.rst``). Each output carries 150 um of wire to
dmx1.

==========  ==============================================
Port        Description
==========  ==============================================
t1p t1n     thermometer bits from the slave latches of one bank, level A
t2p t2n
t3p t3n
msbp msbn   MSB = t2, level A
lsbp lsbn   LSB = t1 xor t3, level A
vbn         tail bias
==========  ==============================================

Demultiplexers
--------------

dmx1 holds four 1:2 at 4 GHz and two error flip-flops, 16 latches of 6 units. Each 1:2 is a
flip-flop on the rising clock edge (phase 0) and a single latch that closes on the falling edge
(phase 1). The phase-1 output follows its input for part of the next half period, which dmx2
does not see because it samples in the middle of the window. Bank A runs on Q4 and bank B on I4,
error flip-flops included. Each bank's data changes close to the divider phase that follows its
own slicer edge (I4 for bank A, Q4 for bank B), so it is read on the other one
(``doc/failures/cml-dmx1-bank-phase.rst``). Every output carries 150 um of wire to dmx2.

dmx2 holds eight 1:2 at 2 GHz and two error flip-flops, 44 latches. Each 1:2 is a flip-flop on
the rising edge and a latch plus flip-flop on the falling edge, so all eighteen outputs change
together just after the rising edge of I2. A single latch on the falling edge, as in dmx1, left
the bits too short and too late for one ck2 edge (``doc/failures/cml-dmx2-output-alignment.rst``).
Bank B drives the even phases of each word and bank A the odd ones. ck2 comes from one pair on the
inverted I2 at level A, loaded like the data outputs, and rises 30 to 49 ps before the middle of
the output bits (dmx, four corners), inside the 60 ps of ``doc/blocks.rst``. Driven at level B it
rose 8 to 12 ps before the middle, but its off device sat at 1.64 V Vce. Every output and ck2 carry
200 um of wire to its converter.

dmx1 ports, in order:

========================================================  =====  ==========================================
Port                                                      Level  Description
========================================================  =====  ==========================================
a_msbp a_msbn a_lsbp a_lsbn                               A      bank A decoder outputs, 8 Gb/s
b_msbp b_msbn b_lsbp b_lsbn                               A      bank B decoder outputs, 8 Gb/s
a_errp a_errn b_errp b_errn                               A      error slicer slave latches, 8 Gb/s
ckip ckin                                                 B      I4 from the 8 to 4 GHz divider
ckqp ckqn                                                 B      Q4 from the same divider
a_msb0p a_msb0n a_msb1p a_msb1n a_lsb0p ... a_lsb1n       A      bank A, phase 0 and phase 1, 4 Gb/s
b_msb0p b_msb0n b_msb1p b_msb1n b_lsb0p ... b_lsb1n       A      bank B, phase 0 and phase 1, 4 Gb/s
a_err0p a_err0n b_err0p b_err0n                           A      error samples, 4 Gb/s
vbn vcc vss                                                      bias and supplies
========================================================  =====  ==========================================

dmx2 ports, in order:

========================================================  =====  ==========================================
Port                                                      Level  Description
========================================================  =====  ==========================================
a_msb0p ... b_lsb1n                                       A      the 16 dmx1 data outputs, same order
a_err0p a_err0n b_err0p b_err0n                           A      the dmx1 error outputs
ckp ckn                                                   B      I2 from the 4 to 2 GHz divider
ckap ckan                                                 A      I2 at level A, for the ck2 pair
msb0p msb0n ... msb7p msb7n                               A      MSB of symbol phases 0 to 7, 2 Gb/s
lsb0p lsb0n ... lsb7p lsb7n                               A      LSB of symbol phases 0 to 7, 2 Gb/s
a_errp a_errn b_errp b_errn                               A      error samples, 2 Gb/s
ck2p ck2n                                                 A      2 GHz clock for the converters
vbn vcc vss                                                      bias and supplies
========================================================  =====  ==========================================

Clocking and timing
-------------------

Times are from the rising crossing of the 8 GHz clock at the divider input, which stands for
the slicer clock. The dmx bench sets bank A data to reach dmx1 24 ps after it at every corner
(slicer clock-to-Q of 12 ps and decoder of 11 ps at tt), bank B data 62.5 ps later, and the
error streams 11 ps earlier than their bank's data.

- The 8 to 4 GHz divider puts I4 17 to 27 ps after the 8 GHz edge and Q4 62.5 ps later, which
  places I4 on bank A's data transitions and Q4 on bank B's. Bank A is therefore read on Q4 and
  bank B on I4 of the next 8 GHz edge, each about 60 ps after its data changes. The dmx1 latches
  capture data that crosses 9 to 14 ps before their clock crossing, so each bank is read 10 to
  17 ps before the middle of its eye.
- The error flip-flops run on their bank's phase. Their data changes 11 ps earlier, which takes
  11 ps from their hold slack and adds it to their setup slack.
- The 4 to 2 GHz divider toggles on the falling edges of Q4, which puts the edges of I2 where
  the dmx1 outputs of both banks overlap. At each edge of I2 the outputs of bank A hold its
  samples k and k+1 and those of bank B its samples k-1 and k, so every word starts with a bank B
  symbol.
- ck2 rises on the falling edge of I2 plus one gate delay, near the middle of the output bits.

Slack is measured in the dmx bench between crossings at the latch pins (data crossing to the
sampling clock crossing for setup, clock crossing to the next data crossing for hold), over
every transition of the run. Margin adds the latch's capture point from the cml bench at the
same corner: setup margin = setup slack - latch setup, hold margin = hold slack + latch setup.

============================  ========  ========  ========  ========
Figure (ps)                   tt        ss_cold   ss_hot    ff_cold
============================  ========  ========  ========  ========
dmx1 data setup slack         59.4      61.9      64.9      54.5
dmx1 data hold slack          65.0      62.6      59.3      69.8
latch setup, 6 units, 4 GHz   11.5      14.1      13.3      9.1
dmx1 data setup margin        47.9      47.8      51.6      45.4
dmx1 data hold margin         76.5      76.7      72.6      78.9
dmx1 error setup slack        71.5      74.2      77.3      66.3
dmx1 error hold slack         52.7      50.1      46.6      57.9
dmx1 error setup margin       60.0      60.1      64.0      57.2
dmx1 error hold margin        64.2      64.2      59.9      67.0
dmx2 setup slack              94.0      98.5      108.9     79.6
dmx2 hold slack               30.1      26.9      21.0      38.0
latch setup, 2 units, 2 GHz   13.2      17.0      16.0      10.5
dmx2 setup margin             80.8      81.5      92.9      69.1
dmx2 hold margin              43.3      43.9      37.0      48.5
ck2 from middle of bits       -38.5     -44.4     -49.3     -29.5
============================  ========  ========  ========  ========

The slack rows come from the dmx bench (schematic) and the latch setup rows from the cml bench
(schematic) at the same corner. The dmx1 rows are the smaller of the two banks, and the dmx2 rows
take every crossing of the ten dmx1 outputs against both edges of I2. The latch setup for dmx2 was
measured with a clock from a bench buffer, not from the loaded divider. At every corner the data
may arrive up to 72 ps earlier or 45 ps later than in the bench, and the error streams up to
59 ps earlier or 57 ps later. Later data also takes from the dmx2 setup margin, because the
phase-1 latches of dmx1 pass it on as it arrives, but that margin is larger.

Stream plan
-----------

Bank A samples on the rising edges of the slicer clock and carries even symbols, bank B on the
falling edges and carries odd ones. Symbol 2k is bank A's sample at 8 GHz edge k and symbol
2k+1 is bank B's sample half a period later. The converters read all eighteen outputs at each
rising edge of ck2, and that word holds bank B samples i to i+3 and bank A samples i+1 to i+4,
which are the eight consecutive symbols 2i+1 to 2i+8. The output that carries each phase of the
word is the same in every divider state:

=====  ============  ==============  =========================================
Phase  dmx2 output   Bank sample     Path
=====  ============  ==============  =========================================
0      msb0, lsb0    B, i            dmx1 phase 0, dmx2 falling edge
1      msb1, lsb1    A, i+1          dmx1 phase 0, dmx2 falling edge
2      msb2, lsb2    B, i+1          dmx1 phase 1, dmx2 falling edge
3      msb3, lsb3    A, i+2          dmx1 phase 1, dmx2 falling edge
4      msb4, lsb4    B, i+2          dmx1 phase 0, dmx2 rising edge
5      msb5, lsb5    A, i+3          dmx1 phase 0, dmx2 rising edge
6      msb6, lsb6    B, i+3          dmx1 phase 1, dmx2 rising edge
7      msb7, lsb7    A, i+4          dmx1 phase 1, dmx2 rising edge
=====  ============  ==============  =========================================

a_err carries bank A's error sample i+3 (phase 5, symbol 2i+6) and b_err bank B's error sample
i+2 (phase 4, symbol 2i+5).

The divider states only choose where the word starts. With T0 a rising crossing of the 8 GHz
clock, the states are read as follows:

- div8_state is the parity of the 8 GHz edge on which I4 rises: k = round((t_I4 - 19.5 ps -
  T0)/125 ps), div8_state = k mod 2.
- div4_state follows from the edge that starts a rising edge of I2: k2 = round((t_I2 - 118 ps -
  T0)/125 ps), div4_state = ((k2 - div8_state - 1) mod 4)/2.
- The word then starts at bank B sample i = div8_state + 1 + 2 div4_state (mod 4), so its first
  symbol is 2i+1 mod 8, one of 1, 3, 5 and 7.

The constants are the tt delays, and the corners move them by less than 30 ps, well inside the
62.5 ps that rounding allows. A deck that does not probe the dividers can instead try the four
word starts on the data, as the aligner does. The ck2 edge that reads a word comes 821 to 867 ps
after the slicer edge of its first symbol.

Power and devices
-----------------

=====================  =========  =======  ==========  ====  ==========  ============
Block                  vcc (mA)   mW       Budget mW   HBT   Resistors   Wire loads
=====================  =========  =======  ==========  ====  ==========  ============
gray (each of two)     1.89       4.7      5           14    11          4
cmldiv 8 to 4 GHz      3.60       9.0      15 (both)   22    14          0
cmldiv 4 to 2 GHz      2.40       6.0                  22    14          0
dmx1                   9.52       23.8     40          112   48          24
dmx2                   10.81      27.0     30          311   135         40
=====================  =========  =======  ==========  ====  ==========  ============

The currents are at tt from the gray, cml and dmx benches, and they stay within 1% at the other
corners because every tail copies the bias unit. No block draws from vdd. With two decoders the
blocks take 75.3 mW.

Testbenches
-----------

All three decks drive their blocks from HBT CML buffers fed through 50 ohm by PWL or pulse
sources (with followers for clocks) and run at tt, ss_cold, ss_hot and ff_cold.

- ``benches/gray.sp`` steps through all eight thermometer codes (000, 100, 110 and 111, then
  the invalid ones) into two dmx1 latch loads per output and checks both outputs 150 ps into
  each of eleven codes. Wrong outputs are 0 of 22 at every corner. The worst delay is 11.2 ps at
  tt, 12.8 at ss_cold, 14.6 at ss_hot and 8.7 at ff_cold, always from t3 to the LSB.
- ``benches/cml.sp`` measures a 6-unit latch at 4 GHz and a 2-unit latch at 2 GHz (clock-to-Q
  and the capture point by bisection), and both dividers from an 8 GHz level-B clock. The divider
  loads are clock pairs of the same current density as the dmx1 and dmx2 latches, with the same
  wire.
- ``benches/dmx.sp`` chains both dividers, dmx1 and dmx2 with c2c cells on all nineteen outputs,
  from six PRBS7 segments at 8 Gb/s. The divider start state is picked from the corner, so the
  four corners cover the four states. It reads the outputs at six ck2 edges (96 data bits and 12
  error bits), finds the word start, and prints the errors, the error phases, the states and the
  slack.

======================  =======  =======  =======  =======
cml figure              tt       ss_cold  ss_hot   ff_cold
======================  =======  =======  =======  =======
latch4_c2q_ps           14.1     16.2     18.2     11.0
latch2_c2q_ps           23.9     27.3     31.0     18.7
d8_delay_ps             20.2     23.3     25.7     15.5
d8_duty                 0.498    0.497    0.498    0.500
d8_iq_skew_ps           0.25     0.23     0.38     0.36
d8_swing_mv             279      307      296      251
d8_high_v               1.62     1.45     1.54     1.72
d4_delay_ps             38.8     45.1     49.8     30.1
d4_duty                 0.499    0.499    0.499    0.499
d4_iq_skew_ps           -1.5     -1.7     -2.2     -1.1
d4_swing_mv             262      286      277      238
tail_vce_min_v          0.56     0.32     0.51     0.65
vce_max_v               1.33     1.24     1.22     1.45
======================  =======  =======  =======  =======

Output frequencies are 4.000 and 2.000 GHz at every corner. The 2 GHz divider's quadrature is
read at its latch outputs, because Q2 drives nothing. The dmx bench finds 0 bit errors in 96 and
0 error-stream errors in 12 at every corner, error phases 5 and 4, and the word start that the
state rule predicts (first symbols 5, 7, 3 and 1 at tt, ss_cold, ss_hot and ff_cold). Its
smallest tail Vce is 0.32 V at ss_cold.

Open points
-----------

- The operating point of any deck with held latches needs gmin stepping (about 10 s on the dmx
  chain), and at ff_cold the dmx deck fell through to source stepping before it converged
  (``doc/failures/cml-latch-operating-point.rst``).
- The dmx bench holds the slicer and decoder delay at its tt value at every corner. The decoder
  alone takes 8.7 to 14.6 ps over the corners in the gray bench, and ``doc/slicer.rst`` gives the
  slicer's clock-to-Q at tt only. The margins above leave 45 ps for a slower path and 72 ps for
  a faster one.
- The 2 GHz clock swing falls to 238 mV at ff_cold, under the 0.25 V of level B, with 44 latch
  clock pairs on it. It still switches the clock pairs fully.
- The dmx bench takes 327 to 596 s of CPU a corner (the most at ff_cold, whose operating point
  falls through to source stepping), about half of it in the nineteen c2c cells (the same deck
  with one-pair estimates took 132 s at tt). The cml bench takes 55 to 90 s and the gray bench
  4 to 6 s.
