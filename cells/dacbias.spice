.subckt dacbias ibdac vbdac vbcas vcc vss

* PMOS MIRROR
XMp1 ibdac ibdac vcc vcc sg13_hv_pmos w=40u l=2u
XMp2 vbdac ibdac vcc vcc sg13_hv_pmos w=40u l=2u
XMp3 vbcas ibdac vcc vcc sg13_hv_pmos w=10u l=2u    ; 25 uA

* UNIT GATE BIAS
* twenty threshold units, so each slicer unit copies 5 uA
XMn vbdac vbdac vss vss sg13_hv_nmos w=8u l=4u m=20

* CASCODE GATE BIAS
* replica of the preamp cascode at full-scale density over 0.45 V, so the DAC
* units keep their headroom at full scale
XMr vbcas vbcas xr vss sg13_hv_nmos w=1.25u l=0.45u
XRr xr vss vss rppd w=1u l=70u                      ; 18 kohm
XCr vbcas vss cap_cmim w=30u l=30u                  ; 1.4 pF

.ends dacbias
