Self-biased complementary amplifier does not bias at 1.14 V
===========================================================

What failed
-----------

A self-biased complementary differential amplifier (NMOS and PMOS pairs on the same gates, the
tails biased from one branch) was tried as the converter stage, fed two Vbe under the CML input.
Its supply current was 5 to 70 uA and its output did not reach the rails at tt, ss_cold or
ss_hot for any input common mode from 0.35 V to 0.85 V.

Cause
-----

The amplifier stacks four devices. At 1.14 V and ss threshold voltages only a narrow bias point
keeps both tails on, and the 2-Vbe input common mode (0.62 V at ss_cold to 0.89 V at ff_cold)
leaves the PMOS pair off at the high end.

Fix
---

Dropped in favour of an NMOS pair with mirror loads and an NMOS tail.
