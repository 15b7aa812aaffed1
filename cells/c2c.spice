.subckt c2c ip in o vbn vcc vdd vss

* LEVEL SHIFT
* The followers carry the DC level and the feed-forward caps carry the edges, at the same
* 0.57 ratio, so the edges do not wait for the 10 ns time constant of the divider. More
* capacitance than that makes the pair inputs wander when the clock starts.
XQp vcc ip ep vss npn13G2 Nx=1                  ; 5 uA, set by the divider
XQn vcc in en vss npn13G2 Nx=1
XR1p ep ap vss rhigh w=0.5u l=45u               ; 0.57 divider, keeps ap under 1.1 V with no bias
XR2p ap vss vss rhigh w=0.5u l=60u
XC1p ip ap cap_cmim w=4.3u l=4.3u               ; 28 fF edge path
XR1n en an vss rhigh w=0.5u l=45u
XR2n an vss vss rhigh w=0.5u l=60u
XC1n in an cap_cmim w=4.3u l=4.3u

* TAIL BIAS
XQb pbias vbn ebias vss npn13G2 Nx=1           ; 8 uA from the 100 uA unit, 19x emitter resistor
XRb ebias vss vss rppd w=1u l=100u
XPb pbias pbias vdd vdd sg13_lv_pmos w=0.5u l=0.26u
XPm nbias pbias vdd vdd sg13_lv_pmos w=0.5u l=0.26u
XNb nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.26u
XMt cs nbias vss vss sg13_lv_nmos w=12u l=0.26u ng=3 ; 24x mirror, about 220 uA, holds down to 0.1 V

* HALF A
* Two mirror-loaded halves share one tail and give complementary outputs, so that each
* output edge below is the mean of a rising and a falling half edge.
XM1a da ap cs vss sg13_lv_nmos w=4u l=0.13u     ; wide for full steering on 0.15 V
XM2a xa an cs vss sg13_lv_nmos w=4u l=0.13u
XP1a da da vdd vdd sg13_lv_pmos w=3u l=0.13u     ; keeps the pair out of triode at ss_hot
XP2a xa da vdd vdd sg13_lv_pmos w=3u l=0.13u
XRda da vss vss rppd w=0.5u l=100u               ; 8 uA keeps the diode alive for fast turn-off
XCa xa ap cap_cmim w=1u l=1u                    ; cancels the Cgd of M2a on an

* HALF B
XM1b db an cs vss sg13_lv_nmos w=4u l=0.13u
XM2b xb ap cs vss sg13_lv_nmos w=4u l=0.13u
XP1b db db vdd vdd sg13_lv_pmos w=3u l=0.13u
XP2b xb db vdd vdd sg13_lv_pmos w=3u l=0.13u
XRdb db vss vss rppd w=0.5u l=100u
XCb xb an cap_cmim w=1u l=1u

* BUFFERS
XNa1 ya xa vss vss sg13_lv_nmos w=0.5u l=0.13u
XPa1 ya xa vdd vdd sg13_lv_pmos w=1u l=0.13u
XNb1 yb xb vss vss sg13_lv_nmos w=0.5u l=0.13u
XPb1 yb xb vdd vdd sg13_lv_pmos w=1u l=0.13u
XNa2 za ya vss vss sg13_lv_nmos w=1.2u l=0.13u
XPa2 za ya vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XNb2 zb yb vss vss sg13_lv_nmos w=1.2u l=0.13u
XPb2 zb yb vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* AVERAGING KEEPER
XNka zb za vss vss sg13_lv_nmos w=1u l=0.13u    ; just under the buffer, averages without latching
XPka zb za vdd vdd sg13_lv_pmos w=2u l=0.13u
XNkb za zb vss vss sg13_lv_nmos w=1u l=0.13u
XPkb za zb vdd vdd sg13_lv_pmos w=2u l=0.13u

* DRIVER
XNo o zb vss vss sg13_lv_nmos w=2u l=0.13u      ; 200 um of wire and one 1:8 input
XPo o zb vdd vdd sg13_lv_pmos w=5u l=0.13u
XNd zdummy za vss vss sg13_lv_nmos w=2u l=0.13u     ; dummy, matches the load on za
XPd zdummy za vdd vdd sg13_lv_pmos w=5u l=0.13u

.ends c2c
