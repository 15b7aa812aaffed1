Sampling bench: power-up instead of an operating point
======================================================

What failed
    The sampling bench found no operating point at ss_cold and ff_cold
    (``doc/failures/sampling-operating-point.rst``), so its code-to-instant table had tt and
    ss_hot only. It also loaded clkbuf with one HBT pair for each latch clock input of the other
    seven slicers and of the divider, not with the cells themselves.

    Rebuilt with the lane's start-up and the real loads, the bench gets through the power-up at
    every corner, but one run takes longer than signoff allows a bench. The runs at tt and
    ss_cold had finished codes 0 and 32 (about 50 of the 68 simulated ns) when signoff stopped
    them at 30 minutes, and those at ss_hot and ff_cold reached the same point.

Cause
    Every fresh operating point of this deck depends on a continuation method, and at -20 C
    none of them gets through. A transient from zero supplies with ``uic`` needs no operating
    point at all. The power-up tried before (``doc/failures/sampling-operating-point.rst``)
    left the clock crossing 12 ps from its place at tt and then stopped with "timestep too
    small", and its cause was not found. The lane met a clock that toggles while qbuf's
    centre tap is still low, which qbuf's input pairs rectify, so that the coupling caps are
    left charged wrongly.

    The time comes from the start-up and the settling. vbdac needs 27 to 33 ns after the
    reference, the switch lines need 15 ns after the change from code 32 to 48, and the 64
    trials need 17 ns. With eight slicers and the divider the deck runs at 32 CPU-s per
    simulated ns at tt and 36 at ss_cold, about 40 CPU-minutes for 68 ns.

What was done
    The bench powers up as the lane does: vdd, then vcc, then the reference, one transient
    with ``uic``, KLU and a 2 ps maximum step. The clock sources follow qbuf's centre tap
    through the coupling caps and toggle only from 6 ns on, when the tap is up, and the input
    common mode scales with vcc. The other seven slicers and the divider are the cells, wired
    as in ``benches/lane/rx_lane.spice``. The first trial waits until 30 ns.

    The bench has a time budget of its own in ``signoff/rx.toml`` (120 minutes), and whole
    runs at all four corners finished in about 30 minutes each on a quiet machine.
