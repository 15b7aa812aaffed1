Channel: compressed ladder not matched
======================================

The first cut of the lossy cells was a plain RLGC ladder: skin branches in series and
dielectric branches in shunt, with only 2 ps of L and C per cell and the rest of the delay
in T lines. An ABCD-matrix calculation of the board section (150 mm in four cells)
gave an S11 of -20 to -17 dB from 1 to 16 GHz. With the packages and the 200 fF pads the
loss at 8 GHz then rippled by +-0.35 dB with board length, so 5 mm of board moved it from
6.3 to 7.0 dB.

Cause: each cell carries the R of 38 mm against the L of 0.3 mm, so R is near omega L at
8 GHz. The cell's image impedance is far from 50 ohm, and the cells reflect where a real
line would not. A longer kept delay helps slowly (S11 still -21 dB at 1 GHz with 80 ps in
40 cells).

Fix: half of each loss in series and half in shunt, each half with its dual
(z = z0^2 y), so that the cell is matched at every frequency as in a distortionless
line. S11 fell to about -40 dB, the ripple at 8 GHz to +-0.15 dB, which the pads and
packages cause on their own, and SDD21 stayed within 0.02 dB of the distributed line up
to 8 GHz.
