* Clock path and slicer load of the sampling instant, as one top-level fragment for the
* sampling bench and the characterisation. It holds bias and dacbias on the reference, qbuf,
* pi_core and clkbuf, the eight slicers of both banks, the first divider and the measured
* slicer's output load, wired as in benches/lane/rx_lane.spice. The bench brings the supplies
* vcc and vdd, the reference current into iref, the clock phases ck0 to ck270, the
* interpolator code pins w0 to w15, qi and qq, and the bank A input step vstep (d, a
* differential voltage). The measured slicer is xs, bank A's middle data slicer at threshold
* and trim code 0, with outputs sp and sn; its inputs are inp and inn. qbuf's centre tap is
* xq.vt.

* BIAS
xb iref vbn ibdac ibpi vcc 0 bias
xdb ibdac vbdac vbcas vcc 0 dacbias

* CLOCK PATH
xq ck0 ck90 ck180 ck270 ip in qp qn vbn vcc 0 qbuf
xp ip in qp qn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq op on ibpi vbn vcc vdd 0 pi_core
xk op on ckp ckn cdp cdn vbn vcc 0 clkbuf

* BANK A INPUT
* Differential step behind the CTLE2 output loads (140 ohm a side) at the CTLE2 output common
* mode: 25 ps ramp, 15 ps from 20 to 80 %. The common mode is a line through the fe bench's
* figures (vcc - 0.348 V at 2.5 V, vcc - 0.377 V at 2.375 V, vcc - 0.318 V at 2.625 V) and
* scales with vcc while it ramps.
ecm cm 0 vcc 0 {1.236 - 0.938/vcc}
esp srcp cm d 0 0.5
esn srcn cm d 0 -0.5
rsp srcp inp 140
rsn srcn inn 140
xcinp inp 0 cparasitic c=10f                      ; 100 um
xcinn inn 0 cparasitic c=10f                      ; 100 um

* BANK B INPUT
* held at +20 mV, so bank B's decisions stay put
vbankp srcbp cm 0.01
vbankn srcbn cm -0.01
rbp srcbp sbp 140
rbn srcbn sbn 140

* SLICERS
* Bank A's middle data slicer at threshold code 0 is measured. The others sit at -38, 0, +38
* and +57 steps, the lane's tt thresholds when the table was first taken (benches/lane/codes.toml
* now holds -43, 0, +43 and +54), and bank B takes the clock pair swapped.
xa1 inp inn ckp ckn a1p a1n 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xs inp inn ckp ckn sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xa3 inp inn ckp ckn a3p a3n 0 vdd vdd 0 0 vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xae inp inn ckp ckn aep aen vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb1 sbp sbn ckn ckp b1p b1n 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb2 sbp sbn ckn ckp b2p b2n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb3 sbp sbn ckn ckp b3p b3n 0 vdd vdd 0 0 vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xbe sbp sbn ckn ckp bep ben vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer

* DIVIDER
* the first divider of the lane on clkbuf's divider pair, its outputs unloaded
xdiv cdp cdn i4p i4n q4p q4n i4ap i4an vbn vcc 0 cmldiv units=6 ifollow=6 qfollow=6

* OUTPUT LOAD
* Gray decoder input, one CML flip-flop input and 100 um of wire, as in the slicer bench
xcsp sp 0 cparasitic c=15f
xcsn sn 0 cparasitic c=15f
xql1 l1n sp el1 0 npn13G2 Nx=1 selft=0
xql2 l1p sn el1 0 npn13G2 Nx=1 selft=0
xql3 l2n sp el2 0 npn13G2 Nx=1 selft=0
xql4 l2p sn el2 0 npn13G2 Nx=1 selft=0
xql5 l3n sp el3 0 npn13G2 Nx=1 selft=0
xql6 l3p sn el3 0 npn13G2 Nx=1 selft=0
xql1t el1 vbn el1e 0 npn13G2 Nx=5 selft=0
xrl1t el1e 0 0 rppd w=1u l=5.3u m=5
xql2t el2 vbn el2e 0 npn13G2 Nx=5 selft=0
xrl2t el2e 0 0 rppd w=1u l=5.3u m=5
xql3t el3 vbn el3e 0 npn13G2 Nx=5 selft=0
xrl3t el3e 0 0 rppd w=1u l=5.3u m=5
xrl1p vcc l1p 0 rppd w=1u l=2u
xrl1n vcc l1n 0 rppd w=1u l=2u
xrl2p vcc l2p 0 rppd w=1u l=2u
xrl2n vcc l2n 0 rppd w=1u l=2u
xrl3p vcc l3p 0 rppd w=1u l=2u
xrl3n vcc l3n 0 rppd w=1u l=2u
