.subckt pi_core ip in qp qn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq op on ibpi vbn vcc vdd vss

* QUADRANT SELECT
XSi ip in ia ib qi xs vbn vdd vcc vss pi_select
XSq qp qn qa qb qq xsq vbn vdd vcc vss pi_select
XWia ia vss cparasitic c=30f                    ; 300 um line along the unit array
XWib ib vss cparasitic c=30f                    ; 300 um
XWqa qa vss cparasitic c=30f                    ; 300 um
XWqb qb vss cparasitic c=30f                    ; 300 um

* UNITS
* Unit k moves from I to Q at the k-th code step of a quadrant. The tail lengths set the
* unit currents from 1.68 (outer units) down to 0.66 (middle units) of the 0.2 mA replica
* unit, which straightens the phase steps of the sine-like I and Q currents. The set is
* symmetric because the odd quadrants walk the thermometer backwards.
XU0 ia ib qa qb yp yn w0 vbpi vmid vcc vss pi_unit lt=2.71u
XU1 ia ib qa qb yp yn w1 vbpi vmid vcc vss pi_unit lt=3.55u
XU2 ia ib qa qb yp yn w2 vbpi vmid vcc vss pi_unit lt=4.5u
XU3 ia ib qa qb yp yn w3 vbpi vmid vcc vss pi_unit lt=5.66u
XU4 ia ib qa qb yp yn w4 vbpi vmid vcc vss pi_unit lt=6.81u
XU5 ia ib qa qb yp yn w5 vbpi vmid vcc vss pi_unit lt=7.78u
XU6 ia ib qa qb yp yn w6 vbpi vmid vcc vss pi_unit lt=8.4u
XU7 ia ib qa qb yp yn w7 vbpi vmid vcc vss pi_unit lt=8.67u
XU8 ia ib qa qb yp yn w8 vbpi vmid vcc vss pi_unit lt=8.67u
XU9 ia ib qa qb yp yn w9 vbpi vmid vcc vss pi_unit lt=8.4u
XU10 ia ib qa qb yp yn w10 vbpi vmid vcc vss pi_unit lt=7.78u
XU11 ia ib qa qb yp yn w11 vbpi vmid vcc vss pi_unit lt=6.81u
XU12 ia ib qa qb yp yn w12 vbpi vmid vcc vss pi_unit lt=5.66u
XU13 ia ib qa qb yp yn w13 vbpi vmid vcc vss pi_unit lt=4.5u
XU14 ia ib qa qb yp yn w14 vbpi vmid vcc vss pi_unit lt=3.55u
XU15 ia ib qa qb yp yn w15 vbpi vmid vcc vss pi_unit lt=2.71u

* SUM NODE
XRyp vcc yp vss rppd w=8u l=1.15u               ; 46 ohm: 4 to 5 ps with 32 cascode collectors and the gain stage
XRyn vcc yn vss rppd w=8u l=1.15u               ; 46 ohm
XWyp yp vss cparasitic c=8f                     ; 80 um from the output cascodes to the gain stage
XWyn yn vss cparasitic c=8f                     ; 80 um

* CASCODE MID LEVEL
* Sits between the two levels of the unit switch lines, so one switched line a unit steers
* both of its pairs.
XRm vcc vmid vss rppd w=1u l=13.2u              ; 3.5 kohm: vmid 0.35 V under vcc, midway between the s levels
XQm vmc vbn vme vss npn13G2 Nx=1                ; 100 uA
XRme vme vss vss rppd w=1u l=5.3u
XQmd vmid vmid dm vss npn13G2 Nx=1              ; one Vbe off XQm's Vce, which holds at low current
XRmc dm vmc vss rppd w=1u l=11.27u              ; 3 kohm: XQm at 0.7 to 1.1 V Vce over the corners
XCm vmid vcc cap_cmim w=25u l=25u               ; 0.94 pF to vcc, so vmid follows vcc as it ramps

* GAIN STAGE
XQg1 gn yp eg vss npn13G2 Nx=1                  ; small input device keeps the sum node at 5 ps
XQg2 gp yn eg vss npn13G2 Nx=1
XQgt egc vbpi egt vss npn13G2 Nx=10             ; 5 replica units, 1 mA
XRgc eg egc vss rppd w=4u l=1.27u               ; 100 ohm keeps Vce under 1.6 V at ff_cold
XRgt egt vss vss rppd w=1u l=5.3u m=10
XRgp vcc gp vss rppd w=1u l=5.5u m=5            ; replica load / 5: 0.3 V swing
XRgn vcc gn vss rppd w=1u l=5.5u m=5

* LIMITER
XQl1 on gp el vss npn13G2 Nx=2
XQl2 op gn el vss npn13G2 Nx=2
XQlt elc vbpi elt vss npn13G2 Nx=10             ; 5 replica units, 1 mA
XRlc el elc vss rppd w=4u l=1.27u               ; 100 ohm, as above
XRlt elt vss vss rppd w=1u l=5.3u m=10
XRlp vcc op vss rppd w=1u l=5.5u m=5            ; replica load / 5: swing equals the reference drop
XRln vcc on vss rppd w=1u l=5.5u m=5

* REPLICA
* One unit in its on state: tail, pair device with its base at the line high level and output
* cascode. Its load is one segment of the five in parallel that load the gain stage and the
* limiter, so they swing the replica drop.
XQrt rt vbpi rte vss npn13G2 Nx=2
XRrt rte vss vss rppd w=1u l=5.3u m=2
XQrp rc xs rt vss npn13G2 Nx=1
XQrc rl vcc rc vss npn13G2 Nx=1
XRrl vcc rl vss rppd w=1u l=5.5u                ; 1.5 kohm: 0.3 V at 0.2 mA
XRref vcc ibpi vss rppd w=1u l=11.27u           ; 3 kohm: 0.3 V at the 100 uA reference

* ERROR AMPLIFIER
XMa1 da rl ae vss sg13_hv_nmos w=4u l=1u        ; narrow, so the mirror side keeps 0.3 V Vds
XMa2 m ibpi ae vss sg13_hv_nmos w=4u l=1u
XMpa da da vcc vcc sg13_hv_pmos w=30u l=0.5u    ; Vsg near vcc - m, small gate for a fast pole
XMpm m da vcc vcc sg13_hv_pmos w=30u l=0.5u    ; matches XMpa
XQat ae vbn aet vss npn13G2 Nx=1                ; 100 uA
XRat aet vss vss rppd w=1u l=5.3u
XCc m vss cap_cmim w=13u l=13u                  ; 0.26 pF: dominant pole of the loop

* START-UP
* While the replica carries well under its target, rl sits near vcc and this follower pulls m
* to one Vbe under rl, so m follows vcc as it ramps. At the target rl is 0.2 to 0.6 V above m
* and the follower is off, so it adds nothing to the loop.
XQk vcc rl m vss npn13G2 Nx=1                   ; an NMOS here held m 1.1 V under rl at ss_cold

* BIAS LINE FOLLOWER
XQhb vhb m vbpi vss npn13G2 Nx=1
XRhb vcc vhb vss rppd w=1u l=3.75u              ; 1 kohm: unsaturated at start-up
XRhbl vhb vss vss rppd w=0.5u l=19u             ; 10 kohm: 0.2 V more across XRhb, Vce under 1.6 V at ff_cold
XQhp vbpi vbn hpe vss npn13G2 Nx=1              ; 100 uA standing current
XRhp hpe vss vss rppd w=1u l=5.3u
XCb vbpi vss cap_cmim w=12u l=12u               ; 0.22 pF holds vbpi against tail kickback
.ends pi_core

.subckt pi_select ip in a b sel x vbn vdd vcc vss

* TAIL SELECT
XMinp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
* The switch PMOS sit in a well of their own on vbn: on vdd, that well clamped vbn to one diode
* while vdd was down and vcc up.
XMsp bs sel vbn vbn sg13_lv_pmos w=4u l=0.13u
XMsn bs sel vss vss sg13_lv_nmos w=0.5u l=0.13u
XCbs bs vss cap_cmim w=10u l=10u                ; 150 fF: tail base stays quiet behind the switch
XMcp bc selb vbn vbn sg13_lv_pmos w=4u l=0.13u
XMcn bc selb vss vss sg13_lv_nmos w=0.5u l=0.13u
XCbc bc vss cap_cmim w=10u l=10u                ; 150 fF

* STRAIGHT AND CROSSED PAIRS
XQts es bs tse vss npn13G2 Nx=6 m=2             ; 1.2 mA: 100 mV line amplitude through the shaping
XRts tse vss vss rppd w=1u l=5.3u m=12
XQtc ec bc tce vss npn13G2 Nx=6 m=2
XRtc tce vss vss rppd w=1u l=5.3u m=12
XQs1 bo ip es vss npn13G2 Nx=1
XQs2 ao in es vss npn13G2 Nx=1
XQc1 bo in ec vss npn13G2 Nx=1
XQc2 ao ip ec vss npn13G2 Nx=1

* LOAD AND SHAPING
* Two poles of about 25 ps turn the clock into a near sine at the unit pairs.
XQx vcc vcc x vss npn13G2 Nx=1                  ; one Vbe of level shift to level B
XRa x ao vss rppd w=1u l=0.9u                   ; 300 ohm
XRb x bo vss rppd w=1u l=0.9u
XCa ao vss cap_cmim w=7u l=7u                   ; 75 fF first pole
XCb bo vss cap_cmim w=7u l=7u
XRsa ao a vss rppd w=1u l=0.9u                  ; 300 ohm into the line: second pole
XRsb bo b vss rppd w=1u l=0.9u
.ends pi_select

.subckt pi_unit ia ib qa qb yp yn w vbpi vmid vcc vss lt=5.3u

* TAILS
XQti ti vbpi tie vss npn13G2 Nx=2
XRti tie vss vss rppd w=1u l={lt} m=2
XQtq tq vbpi tqe vss npn13G2 Nx=2
XRtq tqe vss vss rppd w=1u l={lt} m=2

* PAIRS
XQi1 ci1 ia ti vss npn13G2 Nx=1
XQi2 ci2 ib ti vss npn13G2 Nx=1
XQq1 cq1 qa tq vss npn13G2 Nx=1
XQq2 cq2 qb tq vss npn13G2 Nx=1

* OUTPUT CASCODES
XQoi1 yn s ci1 vss npn13G2 Nx=1
XQoi2 yp s ci2 vss npn13G2 Nx=1
XQoq1 yn vmid cq1 vss npn13G2 Nx=1
XQoq2 yp vmid cq2 vss npn13G2 Nx=1

* DUMP CASCODES
* The deselected pair keeps its current, so the load on the lines does not move with the code.
XQdi1 vcc vmid ci1 vss npn13G2 Nx=1
XQdi2 vcc vmid ci2 vss npn13G2 Nx=1
XQdq1 vcc s cq1 vss npn13G2 Nx=1
XQdq2 vcc s cq2 vss npn13G2 Nx=1

* SWITCH LINE
* w low leaves s near vcc (I to the output), w high pulls it 0.7 V down (Q to the output).
* vmid sits midway. It moves with the rppd corner and sags under the cascodes' base current
* while s is a ratio, so the margin is least at ss_hot (0.22 V with w high). At 0.19 V a
* deselected pair leaked into the sum node.
XRs1 vcc s vss rhigh w=0.5u l=13.4u             ; 40 kohm
XRs2 s sd vss rhigh w=0.5u l=32u                ; 104 kohm: 17 uA while w is high
XMs sd w vss vss sg13_hv_nmos w=2u l=0.45u
XCs s vcc cap_cmim w=10u l=10u                  ; 150 fF to vcc: the line follows vcc's ramp, not 6 ns behind
.ends pi_unit
