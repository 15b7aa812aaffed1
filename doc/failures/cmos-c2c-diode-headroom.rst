Converter pair without headroom at 1.14 V
=========================================

What failed
-----------

The first converter was an NMOS pair on a tail unit (npn13G2 on vbn) with PMOS diode loads and a
mirrored output stage. At tt the PMOS diodes (1 um) dropped 0.74 V at 50 uA, the pair drains sat
at 0.37 to 0.46 V over a common source of 0.32 V, and the pair steered almost nothing. Wider
diodes moved the drains up, but at ss_cold the diode still takes 0.70 V of the 1.14 V supply.

Cause
-----

A PMOS diode, a pair with its source 0.65 V under its gate and a tail unit that needs 0.3 V do
not fit in 1.14 V. The level-shifted input also moves with vcc and Vbe by about 0.27 V (times the
divider ratio), so there is no gate level that suits both ss_cold and ff_cold with an HBT tail.

Fix
---

The tail is an NMOS mirror that holds its current down to 0.1 V, biased from vbn through a 7 uA
HBT sink and a PMOS-NMOS mirror. The input divider ratio was set to 0.57, inside the window
(0.52 to 0.59) in which the pair keeps 0.1 V of drain-source voltage at ss_cold and the diode
side keeps it at ff_cold.
