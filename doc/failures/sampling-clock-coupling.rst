Sampling bench: clock phases coupled at DC
==========================================

What failed
    With the four clock phases fed as the lane deck writes them (0 to 0.5 V pulses behind
    50 ohm, straight into the qbuf pins), the operating point put qbuf's centre tap at 20 mV,
    and the transient stopped at its first time point with "timestep too small" in the
    centre-tap sink of qbuf.

Cause
    qbuf terminates each phase with 49 ohm into its own centre tap, which a 2 kohm resistor
    holds one Vbe and 0.2 V under vcc. Four 99 ohm paths to sources that sit between 0 and
    0.5 V pull the tap down to the sources' level, and the input pairs lose their bias. The
    qbuf port is specified as ac-coupled, as the pi and clock benches drive it.

Fix
    The sampling bench keeps the lane's sources and timing and couples each phase through
    9.6 pF (cap_cmim, 80 by 80 um), with the caps starting at the sources' mean value. The
    lane deck (``python/alster/lane.py``, ``clock_sources``) still feeds the phases at DC and
    needs the same coupling.
