.subckt dmx2 a_msb0p a_msb0n a_msb1p a_msb1n a_lsb0p a_lsb0n a_lsb1p a_lsb1n b_msb0p b_msb0n
+ b_msb1p b_msb1n b_lsb0p b_lsb0n b_lsb1p b_lsb1n a_err0p a_err0n b_err0p b_err0n ckp ckn ckap
+ ckan msb0p msb0n msb1p msb1n msb2p msb2n msb3p msb3n msb4p msb4n msb5p msb5n msb6p msb6n msb7p msb7n
+ lsb0p lsb0n lsb1p lsb1n lsb2p lsb2n lsb3p lsb3n lsb4p lsb4n lsb5p lsb5n lsb6p lsb6n lsb7p
+ lsb7n a_errp a_errn b_errp b_errn ck2p ck2n vbn vcc vss

* CLOCK SPINE
XWckp ckp vss cparasitic c=40f  ; 400 um along both banks
XWckn ckn vss cparasitic c=40f

* BANK A MSB
* the flip-flop takes the rising-edge sample; the latch and flip-flop behind it take the falling-edge
* sample, which is the earlier symbol, and hand it over on the next rising edge with the others.
* Bank A drives the odd phases and bank B the even ones. dmx1 reads bank A on Q4 and bank B on I4,
* so each 2 GHz edge finds bank A's sample k beside bank B's sample k - 1, and each word starts
* with bank B.
Xa_msb0_m a_msb0p a_msb0n ckn ckp a_msb0_mp a_msb0_mn vbn vcc vss cml_latch units=2  ; inner: 20 ps
Xa_msb0_s a_msb0_mp a_msb0_mn ckp ckn msb5p msb5n vbn vcc vss cml_latch units=3  ; drives c2c
Xa_msb0_a a_msb0p a_msb0n ckp ckn a_msb0_ap a_msb0_an vbn vcc vss cml_latch units=2
Xa_msb0_b a_msb0_ap a_msb0_an ckn ckp a_msb0_bp a_msb0_bn vbn vcc vss cml_latch units=2
Xa_msb0_c a_msb0_bp a_msb0_bn ckp ckn msb1p msb1n vbn vcc vss cml_latch units=3
Xa_msb1_m a_msb1p a_msb1n ckn ckp a_msb1_mp a_msb1_mn vbn vcc vss cml_latch units=2
Xa_msb1_s a_msb1_mp a_msb1_mn ckp ckn msb7p msb7n vbn vcc vss cml_latch units=3
Xa_msb1_a a_msb1p a_msb1n ckp ckn a_msb1_ap a_msb1_an vbn vcc vss cml_latch units=2
Xa_msb1_b a_msb1_ap a_msb1_an ckn ckp a_msb1_bp a_msb1_bn vbn vcc vss cml_latch units=2
Xa_msb1_c a_msb1_bp a_msb1_bn ckp ckn msb3p msb3n vbn vcc vss cml_latch units=3

* BANK A LSB
Xa_lsb0_m a_lsb0p a_lsb0n ckn ckp a_lsb0_mp a_lsb0_mn vbn vcc vss cml_latch units=2
Xa_lsb0_s a_lsb0_mp a_lsb0_mn ckp ckn lsb5p lsb5n vbn vcc vss cml_latch units=3
Xa_lsb0_a a_lsb0p a_lsb0n ckp ckn a_lsb0_ap a_lsb0_an vbn vcc vss cml_latch units=2
Xa_lsb0_b a_lsb0_ap a_lsb0_an ckn ckp a_lsb0_bp a_lsb0_bn vbn vcc vss cml_latch units=2
Xa_lsb0_c a_lsb0_bp a_lsb0_bn ckp ckn lsb1p lsb1n vbn vcc vss cml_latch units=3
Xa_lsb1_m a_lsb1p a_lsb1n ckn ckp a_lsb1_mp a_lsb1_mn vbn vcc vss cml_latch units=2
Xa_lsb1_s a_lsb1_mp a_lsb1_mn ckp ckn lsb7p lsb7n vbn vcc vss cml_latch units=3
Xa_lsb1_a a_lsb1p a_lsb1n ckp ckn a_lsb1_ap a_lsb1_an vbn vcc vss cml_latch units=2
Xa_lsb1_b a_lsb1_ap a_lsb1_an ckn ckp a_lsb1_bp a_lsb1_bn vbn vcc vss cml_latch units=2
Xa_lsb1_c a_lsb1_bp a_lsb1_bn ckp ckn lsb3p lsb3n vbn vcc vss cml_latch units=3

* BANK B MSB
Xb_msb0_m b_msb0p b_msb0n ckn ckp b_msb0_mp b_msb0_mn vbn vcc vss cml_latch units=2
Xb_msb0_s b_msb0_mp b_msb0_mn ckp ckn msb4p msb4n vbn vcc vss cml_latch units=3
Xb_msb0_a b_msb0p b_msb0n ckp ckn b_msb0_ap b_msb0_an vbn vcc vss cml_latch units=2
Xb_msb0_b b_msb0_ap b_msb0_an ckn ckp b_msb0_bp b_msb0_bn vbn vcc vss cml_latch units=2
Xb_msb0_c b_msb0_bp b_msb0_bn ckp ckn msb0p msb0n vbn vcc vss cml_latch units=3
Xb_msb1_m b_msb1p b_msb1n ckn ckp b_msb1_mp b_msb1_mn vbn vcc vss cml_latch units=2
Xb_msb1_s b_msb1_mp b_msb1_mn ckp ckn msb6p msb6n vbn vcc vss cml_latch units=3
Xb_msb1_a b_msb1p b_msb1n ckp ckn b_msb1_ap b_msb1_an vbn vcc vss cml_latch units=2
Xb_msb1_b b_msb1_ap b_msb1_an ckn ckp b_msb1_bp b_msb1_bn vbn vcc vss cml_latch units=2
Xb_msb1_c b_msb1_bp b_msb1_bn ckp ckn msb2p msb2n vbn vcc vss cml_latch units=3

* BANK B LSB
Xb_lsb0_m b_lsb0p b_lsb0n ckn ckp b_lsb0_mp b_lsb0_mn vbn vcc vss cml_latch units=2
Xb_lsb0_s b_lsb0_mp b_lsb0_mn ckp ckn lsb4p lsb4n vbn vcc vss cml_latch units=3
Xb_lsb0_a b_lsb0p b_lsb0n ckp ckn b_lsb0_ap b_lsb0_an vbn vcc vss cml_latch units=2
Xb_lsb0_b b_lsb0_ap b_lsb0_an ckn ckp b_lsb0_bp b_lsb0_bn vbn vcc vss cml_latch units=2
Xb_lsb0_c b_lsb0_bp b_lsb0_bn ckp ckn lsb0p lsb0n vbn vcc vss cml_latch units=3
Xb_lsb1_m b_lsb1p b_lsb1n ckn ckp b_lsb1_mp b_lsb1_mn vbn vcc vss cml_latch units=2
Xb_lsb1_s b_lsb1_mp b_lsb1_mn ckp ckn lsb6p lsb6n vbn vcc vss cml_latch units=3
Xb_lsb1_a b_lsb1p b_lsb1n ckp ckn b_lsb1_ap b_lsb1_an vbn vcc vss cml_latch units=2
Xb_lsb1_b b_lsb1_ap b_lsb1_an ckn ckp b_lsb1_bp b_lsb1_bn vbn vcc vss cml_latch units=2
Xb_lsb1_c b_lsb1_bp b_lsb1_bn ckp ckn lsb2p lsb2n vbn vcc vss cml_latch units=3

* ERROR FLIP-FLOPS
Xa_err_m a_err0p a_err0n ckn ckp a_err_mp a_err_mn vbn vcc vss cml_latch units=2
Xa_err_s a_err_mp a_err_mn ckp ckn a_errp a_errn vbn vcc vss cml_latch units=3
Xb_err_m b_err0p b_err0n ckn ckp b_err_mp b_err_mn vbn vcc vss cml_latch units=2
Xb_err_s b_err_mp b_err_mn ckp ckn b_errp b_errn vbn vcc vss cml_latch units=3

* CLOCK TO C2C
* the converter load sets about 20 ps of delay, so the rising edge of ck2 sits near the middle of the
* output bits, which change just after the rising edge of ckp
XRk2p vcc ck2p vss rppd w=2u l={(933-35)/128.5*1u}  ; 0.28 V at 0.3 mA
XRk2n vcc ck2n vss rppd w=2u l={(933-35)/128.5*1u}
* The pair takes the clock at level A, from the divider's latch, because at level B its off
* device sat near 1.65 V Vce.
XQk2p ck2n ckan ek2 vss npn13G2 Nx=1
XQk2n ck2p ckap ek2 vss npn13G2 Nx=1
XRk2c ek2 ck2t vss rppd w=1u l=5.5u              ; 1.5 kohm: by hand the tail would sit near 1.5 V Vce at ff_cold under level A
XQk2t ck2t vbn dk2 vss npn13G2 Nx=3
XRk2t dk2 vss vss rppd w=1u l=5.3u m=3

* OUTPUT WIRES
* 200 um to each converter
XWmsb0p msb0p vss cparasitic c=20f
XWmsb0n msb0n vss cparasitic c=20f
XWmsb1p msb1p vss cparasitic c=20f
XWmsb1n msb1n vss cparasitic c=20f
XWmsb2p msb2p vss cparasitic c=20f
XWmsb2n msb2n vss cparasitic c=20f
XWmsb3p msb3p vss cparasitic c=20f
XWmsb3n msb3n vss cparasitic c=20f
XWmsb4p msb4p vss cparasitic c=20f
XWmsb4n msb4n vss cparasitic c=20f
XWmsb5p msb5p vss cparasitic c=20f
XWmsb5n msb5n vss cparasitic c=20f
XWmsb6p msb6p vss cparasitic c=20f
XWmsb6n msb6n vss cparasitic c=20f
XWmsb7p msb7p vss cparasitic c=20f
XWmsb7n msb7n vss cparasitic c=20f
XWlsb0p lsb0p vss cparasitic c=20f
XWlsb0n lsb0n vss cparasitic c=20f
XWlsb1p lsb1p vss cparasitic c=20f
XWlsb1n lsb1n vss cparasitic c=20f
XWlsb2p lsb2p vss cparasitic c=20f
XWlsb2n lsb2n vss cparasitic c=20f
XWlsb3p lsb3p vss cparasitic c=20f
XWlsb3n lsb3n vss cparasitic c=20f
XWlsb4p lsb4p vss cparasitic c=20f
XWlsb4n lsb4n vss cparasitic c=20f
XWlsb5p lsb5p vss cparasitic c=20f
XWlsb5n lsb5n vss cparasitic c=20f
XWlsb6p lsb6p vss cparasitic c=20f
XWlsb6n lsb6n vss cparasitic c=20f
XWlsb7p lsb7p vss cparasitic c=20f
XWlsb7n lsb7n vss cparasitic c=20f
XWa_errp a_errp vss cparasitic c=20f
XWa_errn a_errn vss cparasitic c=20f
XWb_errp b_errp vss cparasitic c=20f
XWb_errn b_errn vss cparasitic c=20f
XWck2p ck2p vss cparasitic c=20f
XWck2n ck2n vss cparasitic c=20f

.ends dmx2
