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

The reference unit, the beta helper and the two current outputs have collector resistors
(3, 1 and 8.6 kohm), so that each stays under 1.6 V Vce at ff_cold. The helper's resistor also
limits the current it can feed into vbn.

Power-up
--------

We expect vdd first, then vcc, then the reference, each ramp monotonic, and the lane bench
powers up in that order. The reference has no enable, so the lane must also survive it being
present before vcc, with vdd up or down:

- While vcc passes about 1.8 V with the reference on, the latch tails saturate and draw their
  emitter current through their bases. The helper XQbh then feeds vbn through its 1 kohm
  collector resistor, which holds it near 1.2 mA. The ``powerup`` bench ramps vcc over
  10 ns under the reference and prints the helper's peak current, held to 2 mA by the
  project row ``helper_current`` at ss_cold and ff_cold.
- With vcc up and vdd at 0, no thin-oxide well on vdd may have its source driven from the vcc
  domain, or it clamps that node one diode above vdd. The switch PMOS of pi_select sit in a
  well on vbn for this reason. The ``powerup`` bench prints every block whose vdd current
  passes 100 uA in that state.
- During the ramp some HBTs see more than 1.6 V Vce for a short time (the ``powerup``
  figures are in ``signoff/pending``). In operation the lane prints the largest Vce of its 1053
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
term           50 ohm legs, 4-bit trim, centre-tap divider, calibration short
ctle1          first emitter-degenerated CTLE stage, 3-bit peaking code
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
