.subckt dacbias ibdac vbdac vbcas vcc vss

* PMOS MIRROR
XMp1 ibdac ibdac vcc vcc sg13_hv_pmos w=20u l=1u      ; 100 uA from bias
XMp2 fgate ibdac vcc vcc sg13_hv_pmos w=40u l=1u      ; 200 uA into the sense units, and the follower gate's charging current
XMp3 cref ibdac vcc vcc sg13_hv_pmos w=5u l=1u        ; 25 uA into the cascode replica
XMp4 tbias ibdac vcc vcc sg13_hv_pmos w=10u l=1u      ; 50 uA for the vbcas buffer tail

* UNIT GATE REFERENCE
* The sense units take the mirror's 200 uA only when their gate uref is at the DAC units'
* gate voltage, so fgate settles where the replica follower holds uref there. The line
* follower copies the replica at five times its width and current, so vbdac equals uref.
XMs sd uref vss vss sg13_hv_nmos w=2.2u l=2.2u m=40   ; forty DAC units at 5 uA
XMsk fgate cref sd vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 10 uA/um, the slicer cascode's density at mid-scale
XMr vcc fgate uref vss sg13_hv_nmos w=80u l=0.45u ng=8  ; replica follower, 80 uA
XMrd uref uref vss vss sg13_hv_nmos w=2.2u l=2.2u m=16  ; its load, sixteen units as a diode
XMf vcc fgate vbdac vss sg13_hv_nmos w=400u l=0.45u ng=40 ; line follower, 400 uA: its gm sets the line's last time constant
XMfd vbdac vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=80  ; its load, as the replica's at five times the size

* CASCODE GATE REPLICA
XMrc cref cref cs vss sg13_hv_nmos w=1.25u l=0.45u    ; the preamp cascode at full-scale density, 20 uA/um
XRr cs vss vss rppd w=1u l=78u                        ; 20 kohm, 0.5 V: the DAC node at full scale

* CASCODE GATE BUFFER
* A follower cannot reach vbcas, 0.7 V under vcc at ss_hot, so a PMOS pull-up closes the loop.
* Its load is eight replicas, so at balance each side of the pair carries 25 uA. The loop's
* low gain leaves vbcas 30 to 50 mV under cref.
XMtd tbias tbias vss vss sg13_hv_nmos w=2u l=0.45u      ; diode of the 1:1 tail mirror
XMt ptail tbias vss vss sg13_hv_nmos w=2u l=0.45u      ; 50 uA tail
XMa pg cref ptail vss sg13_hv_nmos w=2u l=0.45u        ; pair, equal sides
XMb pgb vbcas ptail vss sg13_hv_nmos w=2u l=0.45u
XMpb pgb pgb vcc vcc sg13_hv_pmos w=2u l=0.45u          ; matches XMpd, so both sides see the same drain voltage
XMpd pg pg vcc vcc sg13_hv_pmos w=2u l=0.45u           ; diode of the pull-up mirror
XMcu vbcas pg vcc vcc sg13_hv_pmos w=16u l=0.45u ng=2   ; 8:1, up to 400 uA
XMcd vbcas vbcas xd vss sg13_hv_nmos w=1.25u l=0.45u m=8 ; 200 uA at balance
XRd xd vss vss rppd w=1u l=78u m=8                    ; with XMcd, eight copies of XMrc and XRr
XCr vbcas vss cap_cmim w=21u l=21u                     ; 0.7 pF against the kick of a slicer's code step

* CASCODE GATE PRE-CHARGE
* brings vbcas to a threshold under cref as soon as cref rises, and is off once the buffer
* holds vbcas at cref
XMcf vcc cref vbcas vss sg13_hv_nmos w=4u l=0.45u     ; small, so it adds little gate to cref

.ends dacbias
