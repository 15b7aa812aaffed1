Channel and bench transmitter
=============================

The lane is driven through our own model of a board link between two packaged parts.
The transmitter package, a board stripline, a via, the AC-coupling capacitors and the
receiver package sit between the bench transmitter and the receiver pads. Neither the
channel nor the transmitter is part of the IP. Both are plain R, L, C, K and T elements
and need no kit model.

======================================  =============================================
File                                    Contents
======================================  =============================================
``benches/models/channel.spice``        ``channel tp tn rp rn``
``benches/models/tx.spice``             ``tx dp dn outp outn vss``
``benches/channel.sp``                  SDD21 and pulse response, standalone
``python/alster/channel.py``            the channel check
``python/alster/prbs.py``, ``pwl.py``   PRBS7, Gray mapping and transmitter PWL
======================================  =============================================

Structure
---------

From the transmitter to the receiver pads the link is built as follows. Every line is
100 ohm differential.

=================  ==============================================  ========
Section            Model                                           Delay
=================  ==============================================  ========
TX package         15 mm, two lossy cells and a coupled delay      91 ps
Ball and via       80 fF, 0.4 nH, 80 fF a side (50 ohm)            8 ps
Board stripline    177 mm, four lossy cells and a coupled delay    1089 ps
Via to top layer   0.25 nH, 50 fF pad, 0.35 mm residual stub       5 ps
AC coupling        100 nF, 0.2 nH, 20 mohm on 40 fF pads (50 ohm)  4 ps
Ball and via       as at the transmitter                           8 ps
RX package         as at the transmitter                           91 ps
=================  ==============================================  ========

The line parameters are those of a low-loss laminate board and a build-up package
substrate.

==========================  ================  ================
Parameter                   Board             Package
==========================  ================  ================
Conductor                   150 x 17 um       25 x 15 um
er, delay                   3.4, 6.15 ps/mm   3.3, 6.06 ps/mm
tan d                       0.004             0.008
Zodd, Zeven                 50, 55 ohm        50, 60 ohm
R at DC                     6.7 mohm/mm       45.9 mohm/mm
R at 8 GHz                  0.2 ohm/mm        1.0 ohm/mm
Loss at 8 GHz               0.023 dB/mm       0.098 dB/mm
==========================  ================  ================

The board length is the one free value. It is set to 177 mm so that the channel's own
SDD21, between 100 ohm terminations with no die capacitance, is 7.0 dB at 8 GHz with
everything else fixed. The 200 fF a side of the transmitter and of the receiver pads belong
to the dies (``tx`` and ``pad_esd``) and add about 0.7 dB at 8 GHz on top.

Loss model
----------

Skin loss follows R = sqrt(Rdc^2 + kr^2 f) and is built from six parallel R-L branches
with corners 5 times apart from 10 MHz to 31 GHz. Dielectric loss is G = 2 pi f C tan d,
built from four series R-C branches with corners from 0.6 to 75 GHz. Both were fitted from
10 MHz to 40 GHz, and the attenuation of the fitted branches stays within 4 % of the
targets over that range.

We keep only 2 ps of L and C in each lossy cell and carry the rest of the delay in ideal T
lines. A cell then holds the R and G of up to 38 mm against the L and C of 0.3 mm, and a
plain RLGC cell is badly matched (see ``doc/failures/channel-compressed-ladder.rst``). We
therefore place half of each loss in series and half in shunt, each half with its dual
(z = z0^2 y). The cell stays at the odd-mode impedance at every frequency, the same
condition as Heaviside's distortionless line, and the differential loss is unchanged. Only
the DC resistance is kept whole in series, so that no DC path to ground appears.

An ABCD-matrix calculation of four such cells for a 150 mm board, against a distributed
line with the same R(f) and G(f), gave an S11 near -40 dB and an SDD21 within 0.02 dB up
to 8 GHz, 0.08 dB at 16 GHz and 0.36 dB at 32 GHz, and a delay within 0.5 ps. The
netlist's AC sweep agrees with that calculation of the whole channel within 0.003 dB and
0.02 degrees up to 40 GHz.
This calculation was a design step and is not kept as a check.

The delay of a coupled section uses three T elements of equal delay. A line from each
conductor to ground at Zeven carries the even mode, and a line between the conductors at
2/(1/Zodd - 1/Zeven) adds the odd-mode admittance. This is exact for a pair with equal
mode velocities, as in a stripline. Every T element has ``rel=10``. With the default, a
12 ns transient did not finish in 600 s (``doc/failures/channel-tline-breakpoints.rst``).

The residual via stub is 3 ps long, so its notch lies near 83 GHz. Below 40 GHz it is a
small capacitive step. SDD21 ripples above 15 GHz with a period near 5 GHz, which
matches the 200 ps round trip through a package and its ball, from the 200 fF pad to the
board.

Transmitter
-----------

The bench transmitter takes ideal open-circuit levels on ``dp`` and ``dn`` and drives the
channel through 50 ohm and 200 fF on each side.

======  =========  ==================================================
Port    Direction  Description
======  =========  ==================================================
dp, dn  in         open-circuit levels, from PWL sources
outp    out        to ``tp`` of the channel
outn    out        to ``tn`` of the channel
vss     in         reference of the 200 fF
======  =========  ==================================================

The outer levels give 800 mVppd into a matched 100 ohm load, so the open-circuit source
swings 1.6 Vppd.

======  ====  ===============  ===============  ====================
Symbol  Bits  dp, open         dn, open         Differential at load
======  ====  ===============  ===============  ====================
+3      10    vcm + 400 mV     vcm - 400 mV     +400 mV
+1      11    vcm + 133 mV     vcm - 133 mV     +133 mV
-1      01    vcm - 133 mV     vcm + 133 mV     -133 mV
-3      00    vcm - 400 mV     vcm + 400 mV     -400 mV
======  ====  ===============  ===============  ====================

The common mode vcm is 0 V unless given. The coupling capacitors keep it from the
receiver.

The unit interval is 62.5 ps. Edges are 15 ps from 20 to 80 %, which for the linear
ramp used is 25 ps from 0 to 100 %. The ramp of symbol k starts at t0 + k UI, and the
source sits at the common mode before t0 (100 ps unless given).

PRBS7 uses x^7 + x^6 + 1. The register holds the last seven bits, newest in bit 0, and the
next bit is bit 6 xor bit 5. The seed is the register's initial state, 0x7F by default,
which gives 0000001000001100001010 as the first bits. Two bits make a symbol, the first
being the MSB, so 127 symbols take two periods of the sequence.

=================================================  =================================
Python                                             Returns
=================================================  =================================
``prbs.prbs7(count, seed=0x7F)``                   bits
``prbs.gray_symbols(bits)``                        levels, -3 to +3
``prbs.gray_bits(levels)``                         bits
``prbs.prbs7_symbols(count, seed=0x7F)``           levels
``pwl.sources(levels, t0=100e-12, vcm=0.0)``       ``pwl(...)`` texts of dp and dn
``pwl.prbs7_stimulus(count=127, seed, t0, vcm)``   ``Stimulus``: symbols, bits, t0,
                                                   pwl_p, pwl_n
``channel.check(workdir=None)``                    ``ChannelResult``
=================================================  =================================

Results
-------

The check runs ``benches/channel.sp`` in ngspice-45 with 50 ohm on each side at both ends.
It makes two AC sweeps of 4000 points at 10 MHz steps, one with the dies' 200 fF on each
side (``cdie``) and one without, and a 12 ns transient of a single outer-level pulse of one
UI (400 mV at a matched load) with the 200 fF in place, 0.5 ps step and 1 ps at most. It
then predicts the pulse response from the inverse FFT of SDD21 with the dies times the
spectrum of the same source pulse and compares the two. The figures below come from the
channel model (``alster.channel``, 3.8 CPU-s).

=================================  ===============  ====================
Figure                             Channel alone    With 200 fF ends
=================================  ===============  ====================
SDD21 loss at 10 MHz               0.29 dB
SDD21 loss at 4 GHz                4.61 dB
SDD21 loss at 8 GHz                7.00 dB          7.67 dB
SDD21 loss at 16 GHz               10.83 dB
=================================  ===============  ====================

The coupling capacitors block DC itself (16 kHz corner into 100 ohm), so 10 MHz stands
for DC. The loss held to 7 dB at 8 GHz is the channel's own. The loss with 200 fF at
both ends is printed beside it, because that is what the receiver sees.

=============================================  ==================
Pulse response                                 Value
=============================================  ==================
Main cursor                                    244.9 mV
Main cursor after the start of the pulse       1370 ps
Group delay at 1 GHz                           1330 ps
First pre-cursor, h(-1)/h(0)                   0.034
First post-cursor, h(1)/h(0)                   0.210
Second post-cursor, h(2)/h(0)                  0.079
Transient against FFT of SDD21, largest error  0.07 % of the peak
=============================================  ==================

A symbol whose ramp starts at t0 + k UI has its main cursor at the receiver pads 1370 ps
later. A lane simulation must therefore run 1.37 ns past t0 before the first symbol
arrives, and the last of 127 symbols peaks 126 UI later, 9.25 ns after t0.

A 12 ns transient of the channel alone takes about 2.6 s of CPU with a 1 ps maximum step
(12021 points), and an AC sweep about 0.4 s. The agreement with the FFT depends on the step.
With a maximum step of 2 ps the largest error is 0.26 % of the peak, with 5 ps 1.5 % and
with 10 ps 7.4 %, so a lane deck should hold its step to 2 ps or less.

.. figure:: plots/channel.png

   SDD21 and pulse response from the channel model. The title names the run that made
   the plot.

Running the check
-----------------

From the project root::

    ngspice -b benches/channel.sp
    PYTHONPATH=python .venv/bin/python -m alster.channel
    PYTHONPATH=python .venv/bin/python -m pytest tests/test_prbs.py tests/test_pwl.py tests/test_channel.py
    PYTHONPATH=python .venv/bin/python -m alster.plot_channel

The deck prints the losses and the main cursor on its own. ``alster.channel`` takes the
deck's netlist and sources, adds its own analyses and reads the results. A missing, short
or garbled ngspice output raises ``ChannelCheckError``. The tests hold the channel's own
loss at 8 GHz to 7 +- 0.05 dB, the dies' share of it to 0.2 to 1.5 dB, and the transient to
the FFT prediction within 1 % of the peak.
