CTLE2 collector-emitter voltage at ss_cold
==========================================

What failed
-----------

With 800 mVppd PAM4 straight into the pads at code 7, the CTLE2 pairs reached 1.78 V of
Vce at ss_cold, above the 1.6 V of the model, and the CTLE1 tails fell to 0.28 V.

Cause
-----

The Vce of a CTLE2 pair is one Vbe plus the drop difference of the two loads plus both
peaked swings. Code 7 then peaked 12 dB at the slow corners, and the 15 ps edges drove
0.64 Vpp on each CTLE1 output and 0.60 Vpp on each CTLE2 output. The input common mode at
0.67 vcc left the CTLE1 tails under 0.3 V when the pad swung low.

Fix
---

- Gain moved from CTLE1 to CTLE2 by about 3 dB (85 ohm loads in CTLE1, 30 % less
  degeneration in CTLE2), so the CTLE1 output swings less.
- Code 7 peaks 9.6 to 10 dB at the slow corners instead of 12 dB.
- The CTLE1 drop went from 0.6 V to 0.55 V, and the centre tap from 0.67 to 0.69 vcc.

A first attempt raised the CTLE1 drop to 0.65 V, which lowers the CTLE2 emitters and made
the Vce worse (1.67 V). The CTLE2 Vce is now 1.56 V at ss_cold and 1.44 V at ff_cold.
