Clock spine shrank the pulses at the slow corners
=================================================

What failed
-----------

At ss_hot and ss_cold the spine and the 1:8 clock buffers turned a 47 to 53% input duty into 34
to 60%, and the 1:8 local clock stopped for several cycles when the converter's duty moved. The
rising edge of the spine driver (90 um PMOS) took 142 ps against 72 ps for the falling edge.

Cause
-----

The wide devices were drawn as single fingers. The kit's model gives a single 90 um finger of
PMOS three times the delay of the same width in 4 um fingers (106 against 30 ps into 300 fF at
ss_hot); at 4 um the difference is 7%.

Fix
---

Every device wider than 5 um is drawn with fingers of at most 4 um. The chain then keeps the
duty within 2 to 7 points of its input at all four corners, and the clock path shortened by
about 30%.
