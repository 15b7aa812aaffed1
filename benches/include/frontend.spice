* Front end with the slicer load, as one top-level fragment for the ctle, fe, pulse and rl
* benches. It holds bias and dacbias on the reference, the pads, the termination, both CTLE
* stages, clkbuf and the eight slicers of the two banks. The bench brings the supplies vcc and
* vdd, the reference current into iref, the pads rxp and rxn, the trim code t0 to t3 and cal,
* the CTLE code eq0 to eq2, the clkbuf input pip and pin, and thv, the level of the slicers'
* threshold code bits that are high. The slicer inputs are oap, oan
* (bank A) and obp, obn (bank B), and the CTLE1 outputs m1p and m1n. The wire loads of the
* pads and of both CTLE stages are in their cells.
*
* The instances sit at the top level, as in the lane, because ngspice renames vdd and vcc
* pins three subcircuits deep after the corner's parameters of those names.

* BIAS
xbias iref vbn ibdac ibpi vcc 0 bias
xdacbias ibdac vbdac vbcas vcc 0 dacbias
* The including deck loads ibpi, the interpolator's reference current, because the decks'
* operating points converge with different stand-ins (doc/failures/frontend-op-ibpi-load.rst).

* FRONT END
xpadp rxp vcc 0 pad_esd
xpadn rxn vcc 0 pad_esd
xterm rxp rxn t0 t1 t2 t3 vcc vdd 0 term
xctle1 rxp rxn m1p m1n eq0 eq1 eq2 cal vbn vcc vdd 0 ctle1
xctle2 m1p m1n oap oan obp obn eq0 eq1 eq2 vbn vcc vdd 0 ctle2

* SLICER CLOCK
* Bank B takes the clock pair swapped, as in the lane.
xclkbuf pip pin ckp ckn cdp cdn vbn vcc 0 clkbuf

* SLICERS
* The threshold codes are the lane's earlier tt codes (-38, 0, +38 and +47 steps), with no
* offset trim; benches/lane/codes.toml now holds -43, 0, +43 and +54 at tt.
* Their high bits hang on thv, which the bench joins to vdd for the lane's codes or to 0 for
* code 0 in every slicer.
xa1 oap oan ckp ckn a1p a1n 0 thv thv 0 0 thv 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xa2 oap oan ckp ckn a2p a2n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xa3 oap oan ckp ckn a3p a3n 0 thv thv 0 0 thv 0 thv 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xae oap oan ckp ckn aep aen thv thv thv thv 0 thv 0 thv 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb1 obp obn ckn ckp b1p b1n 0 thv thv 0 0 thv 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb2 obp obn ckn ckp b2p b2n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb3 obp obn ckn ckp b3p b3n 0 thv thv 0 0 thv 0 thv 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xbe obp obn ckn ckp bep ben thv thv thv thv 0 thv 0 thv 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
