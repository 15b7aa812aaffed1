Negative thresholds start positive
==================================

What failed
-----------

In whole-lane runs at tt the LSB streams were wrong on most inner symbols and right on the
outer ones, at every interpolator code and every threshold code that was tried, while the MSB
streams were right. In a lane run at tt (trial deck, interpolator up from 15 ns) the share of
time each slave output spent high between 15.5 and 17.8 ns was 0.16 to 0.34 for a1 and the
same for a3, and 0.22 to 0.23 for b1 and b3. A slicer with a threshold of -82 mV should be
high about three quarters of the time.

Cause
-----

The sign level shifter of ``thdac`` pulled ``hn`` up through a load of under 1 uA, and ``hn``
also drove the gate of the 30 um sign switch. With ``bs`` at 0 the node needed about 24 ns
after vcc to cross mid-supply in a power-up run of two DACs at tt (and about 150 ns after a
sign change, as the slicer note then said). Until then both sign switches of a negative code
steer the current to the ``inn`` side, so t1 and b1 sat at +82 mV like t3. With t1 equal to
t3 the decoder's LSB (t1 xor t3) is 0, which is wrong exactly for the inner symbols.

Fix
---

The load is now 2.5 to 6 uA (0.3/4 um) and charges only the input of an inverter. Two
inverters drive the sign switch gates. In the same power-up run the gate of the negative
sign switch crosses mid-supply at 1.8 ns, during the vcc ramp. The DAC figures of the thdac
bench are unchanged at four corners. The sixteen shifters of a lane draw at most 93 uA from
vcc while their sign bit is high.
