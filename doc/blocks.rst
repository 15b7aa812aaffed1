Blocks and interfaces
=====================

Every block of the lane is one SPICE subcircuit in ``cells/``, named as its file. The
blocks meet at the levels below, so that each can be designed and benched on its own
and dropped into the lane unchanged.

Supplies and corners
--------------------

======  =======  ================  ===========================================
Net     Nominal  Range             Use
======  =======  ================  ===========================================
vcc     2.5 V    2.375 to 2.625 V  HBT current-mode logic, CTLE, interpolator
vdd     1.2 V    1.14 to 1.26 V    CMOS, code inputs, thin-oxide switches
vss     0 V                        ground and substrate
======  =======  ================  ===========================================

The corners are tt, ss_hot (105 C), ss_cold (-20 C) and ff_cold (-20 C), as in
``signoff/rx.limits.toml``. ss_cold at 2.375 V sets the headroom, and ff_cold at
2.625 V sets the largest HBT Vce, which must stay at or under 1.6 V.

Device rules
------------

- Thin-oxide MOS (sg13_lv_*) sees at most 1.32 V across any pair of terminals, in every
  state and at power-up. Anything in the vcc domain is HBT, thick-oxide MOS (sg13_hv_*)
  or a resistor.
- Resistors are rppd (260 ohm/sq), capacitors cap_cmim. Estimated wire loads are the kit's
  ``cparasitic`` with a comment giving the assumed length, so that the cap corner scales them.
- MOS junction areas are left to the kit's defaults, which compute them from w and ng.

Current-mode logic levels
-------------------------

=========  ===========================================  ===========================
Level      Single-ended                                 Used for
=========  ===========================================  ===========================
A          high near vcc, low vcc - 0.25 to 0.30 V      data between blocks, latch data pairs
B          level A less one Vbe (about 1.45 V at tt)    clocks into latch clock pairs, lower XOR pairs
=========  ===========================================  ===========================

A latch is two HBT levels under its load: the data and regeneration pairs on top, driven
at level A, and the clock pair below, driven at level B. A block that needs level B from
a level-A signal has its own emitter followers. Clock drivers (clkbuf, cmldiv) deliver
level B.

Tails and bias
--------------

Every CML tail copies the 100 uA reference unit of ``bias`` at equal current density. A
tail of N units is ``npn13G2 Nx=N`` over ``rppd w=1u l=5.3u m=N`` with its base on
``vbn`` (N up to 10; larger tails are several such devices). The emitter drop is 0.14 V,
and the tail holds its current down to 0.3 V at the collector.

================  ==========  ======================================================
bias port         Direction   Description
================  ==========  ======================================================
iref              in          100 uA from the bench, into the pin
vbn               out         tail base bias
ibdac             out         100 uA sink for the slicer DAC reference
ibpi              out         100 uA sink for the interpolator replica reference
================  ==========  ======================================================

The reference unit, the beta helper and the two current outputs each have something in their
collector that takes part of vcc off their Vce, so that each stays under 1.6 V at ff_cold. The
reference unit has 3 kohm and the helper 1 kohm, which also limits the current it can feed into
vbn. The ibpi sink has a diode-connected HBT with 3 kohm, which keeps its drop at a small
current, and the ibdac sink has 2 kohm.

A standby bias in ``bias`` holds vbn at 42 to 75 % of its reference level while the reference
is off (see Power-up). With the reference on, its follower only shares the helper's load. With
it and the other power-up changes, the bias bench's tail currents moved by 0.04 % or less
(bias, schematic, four corners).

Power-up
--------

We expect vdd first, then vcc, then the reference, each ramp monotonic, and the lane bench
powers up in that order. The reference has no enable, so the lane must also survive it being
present before vcc, with vdd up or down, and being late, with vcc up:

- While vcc passes about 1.8 V with the reference on, the latch tails saturate and draw their
  emitter current through their bases. The helper XQbh and the standby follower XQsf then feed
  vbn through their shared 1 kohm collector resistor, which holds them near 1.1 mA.
- With vcc up and vdd at 0, no thin-oxide well on vdd may have its source driven from the vcc
  domain, or it clamps that node one diode above vdd. The switch PMOS of pi_select sit in a
  well on vbn for this reason.
- With vcc up and the reference off, the standby bias in ``bias`` holds vbn at 42 to 75 % of its
  reference level (42 % at ss_cold, 75 % at ff_cold, where vcc is highest), so no HBT waits at
  vcc with its current gone. The lane then runs at part of its current until the reference
  arrives.
- Nodes that set an HBT's emitter follow vcc as it ramps: the termination's centre tap and the
  interpolator's switch lines and cascode level have their capacitors to vcc, and pi_core's
  start-up follower holds its loop node one Vbe under vcc until the replica loop takes over.

The ``powerup`` bench runs the whole lane in three decks at ss_cold and ff_cold. vcc ramps from
1 to 11 ns, the clocks start at 12 ns and each deck ends at 15 ns.

==========  ======================  ==========  ==================  ==========================
Case        Reference               vdd         Vce counted from    Also prints
==========  ======================  ==========  ==================  ==========================
vdd0        on from 0 to 0.5 ns     0 V         0 ns                blocks over 100 uA on vdd
vdd114      on from 0 to 0.5 ns     1.14 V      0 ns
refoff      off                     corner's    11 ns
==========  ======================  ==========  ==================  ==========================

Each case prints the helper's peak current, vbn at the end, the largest HBT Vce with its
device, every HBT over 1.6 V with the time of its peak, and the deck's simulated length and
CPU time.

=============================================  ====================  ====================
Figure (powerup, schematic)                    ss_cold               ff_cold
=============================================  ====================  ====================
helper peak current, vdd at 0 / 1.14 V         0.964 / 0.951 mA      1.085 / 1.065 mA
blocks over 100 uA on vdd, vdd at 0            none                  none
largest Vce of the ramp                        1.689 V (bias XQref)  1.681 V (bias XQref)
largest Vce with the reference off             1.666 V (pi XQlt)     1.619 V (clkbuf XQpt)
vbn at 15 ns, reference off                    0.886 V               0.912 V
CPU per deck, vdd0 / vdd114 / refoff           699 / 735 / 704 s     720 / 804 / 766 s
=============================================  ====================  ====================

The Vce peaks of the ramp fall before 11.3 ns. Those that the clocks bring, clkbuf XQpt's at
ff_cold, reach their steady value in the clocks' first 3 ns: with the reference off it read
1.619 V in decks ending at 15, 16 and 20 ns, the longer two with earlier bias and pi_core
cells. With the reference off, the interpolator's loop at ss_cold is still rising at 15 ns
(vbpi from 0.860 to 0.878 V between 14 and 15 ns), which only raises its tails' current and
lowers their Vce.

The project row ``helper_current`` holds the helper's peak to 2 mA and ``refoff_vce`` the Vce
with the reference off to 1.6 V, both at ss_cold and ff_cold. The devices still over 1.6 V are
in ``signoff/pending``, ``doc/failures/powerup-vce.rst`` and
``doc/failures/bias-reference-off.rst``. In operation the lane prints the largest Vce of its
HBTs, held to 1.6 V by the project row ``hbt_vce``.

Timing
------

The interpolator clock runs at 8 GHz (125 ps). Bank A samples on its rising edge and bank B
on its falling edge, so each bank's slicers produce 8 Gb/s streams. The dividers run from
the same clock, so every later stage is synchronous to it. The 2 GHz clock that dmx2 hands to
c2c has its rising edge within 60 ps of the middle of the bits that dmx2 puts out, so that
the CMOS 1:8 can capture them on that edge after conversion.

Symbols and streams
-------------------

PAM4 symbols are Gray coded, two bits a symbol: 00 is -3, 01 is -1, 11 is +1 and 10 is +3.
The slicers give thermometer bits t1 < t2 < t3, and the decoder forms MSB = t2 and
LSB = t1 xor t3. Bank A takes even symbols and bank B odd ones. dmx1 and dmx2 split each
bank's two bit streams by four, so the sixteen 2 Gb/s data streams carry symbol phases 0 to 7
of each group of eight symbols, MSB and LSB. Each error slicer's stream passes one flip-flop
at each stage and keeps one sample in eight symbols.

Block list
----------

=============  ==========================================================================
Cell           Function
=============  ==========================================================================
pad_esd        pad capacitance estimate, diodevdd_2kv to vcc and diodevss_2kv
term           50 ohm legs, 4-bit trim, centre-tap divider
ctle1          first emitter-degenerated CTLE stage, 3-bit peaking code, cal steering
ctle2          second CTLE stage, one output stage per bank
slicer         preamplifier with threshold and offset DACs, master and slave latch
thdac          signed threshold current DAC of the slicer
trimdac        signed offset trim current DAC of the slicer
dacbias        shared reference of the slicer DACs
gray           thermometer-to-Gray decoder, one per bank
cml_latch      CML latch of the demultiplexers and dividers
cmldiv         CML divide-by-two
dmx1           four 1:2 at 4 GHz and two error flip-flops
dmx2           eight 1:2 at 2 GHz, two error flip-flops and the 2 GHz clock to c2c
c2c            CML to 1.2 V CMOS converter, one per stream
qbuf           input buffers of the four 8 GHz phases
pi_core        quadrant select, 16 type II units, limiter, replica-bias loop with start-up
clkbuf         interpolator clock to both banks' slicers and to the first divider
des8           CMOS 1:8 of one stream
div8           shared CMOS divide-by-8 and load strobe of all 1:8s
bias           tail bias and reference currents from the 100 uA reference
=============  ==========================================================================
