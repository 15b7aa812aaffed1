* Receiver lane from pads to the eighteen CMOS streams, built from the blocks of cells/

.subckt rx_lane rxp rxn ck0 ck90 ck180 ck270 iref
+ t0 t1 t2 t3 cal eq0 eq1 eq2
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq
+ a1_th0 a1_th1 a1_th2 a1_th3 a1_th4 a1_th5 a1_th6 a1_ths a1_of0 a1_of1 a1_of2 a1_of3 a1_of4 a1_of5 a1_ofs
+ a2_th0 a2_th1 a2_th2 a2_th3 a2_th4 a2_th5 a2_th6 a2_ths a2_of0 a2_of1 a2_of2 a2_of3 a2_of4 a2_of5 a2_ofs
+ a3_th0 a3_th1 a3_th2 a3_th3 a3_th4 a3_th5 a3_th6 a3_ths a3_of0 a3_of1 a3_of2 a3_of3 a3_of4 a3_of5 a3_ofs
+ ae_th0 ae_th1 ae_th2 ae_th3 ae_th4 ae_th5 ae_th6 ae_ths ae_of0 ae_of1 ae_of2 ae_of3 ae_of4 ae_of5 ae_ofs
+ b1_th0 b1_th1 b1_th2 b1_th3 b1_th4 b1_th5 b1_th6 b1_ths b1_of0 b1_of1 b1_of2 b1_of3 b1_of4 b1_of5 b1_ofs
+ b2_th0 b2_th1 b2_th2 b2_th3 b2_th4 b2_th5 b2_th6 b2_ths b2_of0 b2_of1 b2_of2 b2_of3 b2_of4 b2_of5 b2_ofs
+ b3_th0 b3_th1 b3_th2 b3_th3 b3_th4 b3_th5 b3_th6 b3_ths b3_of0 b3_of1 b3_of2 b3_of3 b3_of4 b3_of5 b3_ofs
+ be_th0 be_th1 be_th2 be_th3 be_th4 be_th5 be_th6 be_ths be_of0 be_of1 be_of2 be_of3 be_of4 be_of5 be_ofs
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 e0 e1 ck2
+ sap san sbp sbn vcc vdd vss

* BIAS
Xbias iref vbn ibdac ibpi vcc vss bias
Xdacbias ibdac vbdac vbcas vcc vss dacbias

* FRONT END
Xpadp rxp vcc vss pad_esd
Xpadn rxn vcc vss pad_esd
Xterm rxp rxn t0 t1 t2 t3 vcc vdd vss term
Xctle1 rxp rxn c1p c1n eq0 eq1 eq2 cal vbn vcc vdd vss ctle1
Xctle2 c1p c1n sap san sbp sbn eq0 eq1 eq2 vbn vcc vdd vss ctle2

* CLOCK PATH
Xqbuf ck0 ck90 ck180 ck270 ip in qp qn vbn vcc vss qbuf
Xpi ip in qp qn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq pip pin ibpi vbn vcc vdd vss
+ pi_core
Xclkbuf pip pin ckp ckn cdp cdn vbn vcc vss clkbuf

* BANK A SLICERS
* bank A samples on the rising edge of ckp - ckn
Xa1 sap san ckp ckn a1p a1n a1_th0 a1_th1 a1_th2 a1_th3 a1_th4 a1_th5 a1_th6 a1_ths
+ a1_of0 a1_of1 a1_of2 a1_of3 a1_of4 a1_of5 a1_ofs vbn vbdac vbcas vcc vss slicer
Xa2 sap san ckp ckn a2p a2n a2_th0 a2_th1 a2_th2 a2_th3 a2_th4 a2_th5 a2_th6 a2_ths
+ a2_of0 a2_of1 a2_of2 a2_of3 a2_of4 a2_of5 a2_ofs vbn vbdac vbcas vcc vss slicer
Xa3 sap san ckp ckn a3p a3n a3_th0 a3_th1 a3_th2 a3_th3 a3_th4 a3_th5 a3_th6 a3_ths
+ a3_of0 a3_of1 a3_of2 a3_of3 a3_of4 a3_of5 a3_ofs vbn vbdac vbcas vcc vss slicer
Xae sap san ckp ckn aep aen ae_th0 ae_th1 ae_th2 ae_th3 ae_th4 ae_th5 ae_th6 ae_ths
+ ae_of0 ae_of1 ae_of2 ae_of3 ae_of4 ae_of5 ae_ofs vbn vbdac vbcas vcc vss slicer

* BANK B SLICERS
* bank B takes the clock pair swapped, so it samples on the falling edge
Xb1 sbp sbn ckn ckp b1p b1n b1_th0 b1_th1 b1_th2 b1_th3 b1_th4 b1_th5 b1_th6 b1_ths
+ b1_of0 b1_of1 b1_of2 b1_of3 b1_of4 b1_of5 b1_ofs vbn vbdac vbcas vcc vss slicer
Xb2 sbp sbn ckn ckp b2p b2n b2_th0 b2_th1 b2_th2 b2_th3 b2_th4 b2_th5 b2_th6 b2_ths
+ b2_of0 b2_of1 b2_of2 b2_of3 b2_of4 b2_of5 b2_ofs vbn vbdac vbcas vcc vss slicer
Xb3 sbp sbn ckn ckp b3p b3n b3_th0 b3_th1 b3_th2 b3_th3 b3_th4 b3_th5 b3_th6 b3_ths
+ b3_of0 b3_of1 b3_of2 b3_of3 b3_of4 b3_of5 b3_ofs vbn vbdac vbcas vcc vss slicer
Xbe sbp sbn ckn ckp bep ben be_th0 be_th1 be_th2 be_th3 be_th4 be_th5 be_th6 be_ths
+ be_of0 be_of1 be_of2 be_of3 be_of4 be_of5 be_ofs vbn vbdac vbcas vcc vss slicer

* GRAY DECODERS
Xgraya a1p a1n a2p a2n a3p a3n amsbp amsbn alsbp alsbn vbn vcc vss gray
Xgrayb b1p b1n b2p b2n b3p b3n bmsbp bmsbn blsbp blsbn vbn vcc vss gray

* DIVIDERS
* the 4 to 2 GHz divider runs on Q4 inverted, which puts I2 where both banks' dmx1 outputs overlap
Xdiv8 cdp cdn i4p i4n q4p q4n i4ap i4an vbn vcc vss cmldiv units=6 ifollow=6 qfollow=6
Xdiv4 q4n q4p i2p i2n q2p q2n i2ap i2an vbn vcc vss cmldiv units=4 ifollow=7 qfollow=1

* DMX1
Xdmx1 amsbp amsbn alsbp alsbn bmsbp bmsbn blsbp blsbn aep aen bep ben i4p i4n q4p q4n
+ am0p am0n am1p am1n al0p al0n al1p al1n bm0p bm0n bm1p bm1n bl0p bl0n bl1p bl1n
+ ae0p ae0n be0p be0n vbn vcc vss dmx1

* DMX2
Xdmx2 am0p am0n am1p am1n al0p al0n al1p al1n bm0p bm0n bm1p bm1n bl0p bl0n bl1p bl1n
+ ae0p ae0n be0p be0n i2p i2n i2ap i2an
+ m0p m0n m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m6p m6n m7p m7n
+ l0p l0n l1p l1n l2p l2n l3p l3n l4p l4n l5p l5n l6p l6n l7p l7n
+ aerrp aerrn berrp berrn ck2p ck2n vbn vcc vss dmx2

* CML TO CMOS
* s0 to s7 carry the MSB of symbol phases 0 to 7 and s8 to s15 the LSB
Xc2c0 m0p m0n s0 vbn vcc vdd vss c2c
Xc2c1 m1p m1n s1 vbn vcc vdd vss c2c
Xc2c2 m2p m2n s2 vbn vcc vdd vss c2c
Xc2c3 m3p m3n s3 vbn vcc vdd vss c2c
Xc2c4 m4p m4n s4 vbn vcc vdd vss c2c
Xc2c5 m5p m5n s5 vbn vcc vdd vss c2c
Xc2c6 m6p m6n s6 vbn vcc vdd vss c2c
Xc2c7 m7p m7n s7 vbn vcc vdd vss c2c
Xc2c8 l0p l0n s8 vbn vcc vdd vss c2c
Xc2c9 l1p l1n s9 vbn vcc vdd vss c2c
Xc2c10 l2p l2n s10 vbn vcc vdd vss c2c
Xc2c11 l3p l3n s11 vbn vcc vdd vss c2c
Xc2c12 l4p l4n s12 vbn vcc vdd vss c2c
Xc2c13 l5p l5n s13 vbn vcc vdd vss c2c
Xc2c14 l6p l6n s14 vbn vcc vdd vss c2c
Xc2c15 l7p l7n s15 vbn vcc vdd vss c2c
Xc2ce0 aerrp aerrn e0 vbn vcc vdd vss c2c
Xc2ce1 berrp berrn e1 vbn vcc vdd vss c2c
Xc2cck ck2p ck2n ck2 vbn vcc vdd vss c2c

.ends rx_lane
