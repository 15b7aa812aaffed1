.subckt dacbias ibdac vbdac vbcas vcc vss

* PMOS MIRROR
* L = 1u, because with the slower gate of a 2u mirror vbdac settled 6 ns later and
* overshot by 0.7 % at ss_hot. The copies run 0.1 to 0.3 % higher than with 2u, which
* calibration takes out.
XMp1 ibdac ibdac vcc vcc sg13_hv_pmos w=20u l=1u      ; 100 uA from bias
XMp2 dsense ibdac vcc vcc sg13_hv_pmos w=20u l=1u     ; 100 uA into the unit diode
XMp3 csense ibdac vcc vcc sg13_hv_pmos w=5u l=1u      ; 25 uA

* UNIT GATE BIAS
* twenty threshold units, so each slicer unit copies 5 uA. The diode is closed through
* XMdc rather than a wire, so dsense rises above vbdac while the diode takes less than
* its 100 uA.
XMn dsense vbdac vss vss sg13_hv_nmos w=8u l=4u m=20       ; twenty copies of the 8/4 um unit at 5 uA each
XMdc dsense vcc vbdac vss sg13_hv_nmos w=0.3u l=20u   ; 0.6 Mohm, carries no current when settled

* UNIT GATE START-UP
* XMsu follows dsense into the line. XMk takes a fiftieth of its current back out of
* dsense, which damps the loop. Both are off once dsense equals vbdac.
XMsu vcc dsense vbdac vss sg13_hv_nmos w=120u l=0.45u ng=12   ; up to 4.4 mA into 140 pF
XMk dsense dsense vbdac vss sg13_hv_nmos w=2.4u l=0.45u        ; 1/50 of XMsu, overshoot under 0.6 %

* START-UP WINDOW
* idle is low while dsense leads vbdac
XMwd idle dsense vbdac vss sg13_hv_nmos w=10u l=0.45u       ; wide, so idle falls as soon as dsense leads the line by a threshold
XMwl idle vss vcc vcc sg13_hv_pmos w=0.3u l=4u        ; up to 6 uA, only while idle is low

* CASCODE GATE BIAS
* replica of the preamp cascode at full-scale density over 0.45 V, so the DAC
* units keep their headroom at full scale
XMr csense vbcas xr vss sg13_hv_nmos w=1.25u l=0.45u
XRr xr vss vss rppd w=1u l=70u                        ; 18 kohm
XCr vbcas vss cap_cmim w=30u l=30u                    ; 1.4 pF
XMcs csense idle vbcas vss sg13_hv_nmos w=2u l=0.45u   ; closes the replica once idle is high; wide against its 25 uA
XMcr csense vss vbcas vcc sg13_hv_pmos w=0.3u l=10u    ; 1.8 Mohm, lets csense lead vbcas while idle is low

* CASCODE GATE START-UP
* vbcas sits within 0.72 V of vcc at ss_hot, too close for a follower, so a comparator
* drives a PMOS pull-up. Its tail only runs while idle is low.
XMts tailsrc ibdac vcc vcc sg13_hv_pmos w=20u l=1u      ; copy of XMp1: 100 uA for the comparator
XMtw tailbias idle tailsrc vcc sg13_hv_pmos w=4u l=0.45u  ; passes that copy only while idle is low
XMtd tailbias tailbias vss vss sg13_hv_nmos w=2u l=0.45u  ; diode of the 1:3 tail mirror
XMtn tail tailbias vss vss sg13_hv_nmos w=6u l=0.45u   ; up to 310 uA
XMca pullgate csense tail vss sg13_hv_nmos w=4u l=0.45u   ; comparator pair: wide enough to steer the tail
XMcb vcc vbcas tail vss sg13_hv_nmos w=4u l=0.45u         ; the comparator's vbcas side, as XMca
XMpd pullgate pullgate vcc vcc sg13_hv_pmos w=4u l=0.45u  ; diode of the pull-up mirror, 1:6 to XMcu
XRpg vcc pullgate vss rppd w=1u l=60u                 ; 15 kohm, holds the pull-up off without tail current
XMcu vbcas pullgate vcc vcc sg13_hv_pmos w=24u l=0.45u ng=2   ; up to 0.8 mA into vbcas

* CASCODE LOOP DAMPING
XMck copy pullgate vcc vcc sg13_hv_pmos w=1.2u l=0.45u ; 1/20 of XMcu out of csense
XMcd copy copy vss vss sg13_hv_nmos w=1u l=0.45u           ; 1:1 mirror back into csense
XMcm csense copy vss vss sg13_hv_nmos w=1u l=0.45u         ; matches XMcd

.ends dacbias
