* Positive-edge true single-phase clock flip-flop with both outputs
.subckt div8_tspc d ck q qb vdd vss wq=0.5
XP1 p1 d vdd vdd sg13_lv_pmos w=1u l=0.13u
XP2 x ck p1 vdd sg13_lv_pmos w=1u l=0.13u
XN1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XN2 y x n2 vss sg13_lv_nmos w=1u l=0.13u
XN3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u
XP4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u
XN4 qb ck n4 vss sg13_lv_nmos w=1u l=0.13u
XN5 n4 y vss vss sg13_lv_nmos w=1u l=0.13u
XN6 q qb vss vss sg13_lv_nmos w={wq*1e-6} l=0.13u
XP6 q qb vdd vdd sg13_lv_pmos w={2*wq*1e-6} l=0.13u
.ends div8_tspc

* The same flip-flop taking a and (b or c), the gate merged into its first stage
.subckt div8_tspc_and_or a b c ck q qb vdd vss wq=0.5
XP1a p1 a vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XP1b pm b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XP1c p1 c pm vdd sg13_lv_pmos w=1.5u l=0.13u
XP2 x ck p1 vdd sg13_lv_pmos w=1.5u l=0.13u      ; three in series through b and c
XN1a x a n1 vss sg13_lv_nmos w=1u l=0.13u        ; two in series
XN1b n1 b vss vss sg13_lv_nmos w=1u l=0.13u
XN1c n1 c vss vss sg13_lv_nmos w=1u l=0.13u
XP3 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XN2 y x n2 vss sg13_lv_nmos w=1u l=0.13u
XN3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u
XP4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u
XN4 qb ck n4 vss sg13_lv_nmos w=1u l=0.13u
XN5 n4 y vss vss sg13_lv_nmos w=1u l=0.13u
XN6 q qb vss vss sg13_lv_nmos w={wq*1e-6} l=0.13u
XP6 q qb vdd vdd sg13_lv_pmos w={2*wq*1e-6} l=0.13u
.ends div8_tspc_and_or

.subckt div8 ck ld clk250 ckd vdd vss

* CLOCK INPUT
XNc1 ckn ck vss vss sg13_lv_nmos w=2u l=0.13u ; 11 fF pin that passes a 190 ps pulse to cki at ss_hot
XPc1 ckn ck vdd vdd sg13_lv_pmos w=4u l=0.13u
XNc2 cki ckn vss vss sg13_lv_nmos w=2u l=0.13u ; four flip-flops and the strobe latch, about 30 fF
XPc2 cki ckn vdd vdd sg13_lv_pmos w=4u l=0.13u

* CLOCK SPINE DRIVER
* One strong driver at the end of the 1 mm spine to the eighteen 1:8s, four stages from
* the pin at a fan-out of about three. Each 1:8 adds two stages and gives its data path
* six, so sampling stays centred at every corner. Wide devices are split into fingers of
* 4 um at most, because the model makes a single wide PMOS finger much slower.
XNk1 ck1 ckn vss vss sg13_lv_nmos w=4u l=0.13u
XPk1 ck1 ckn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=3
XNk2 ck2 ck1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XPk2 ck2 ck1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8
XNk3 ckd ck2 vss vss sg13_lv_nmos w=36u l=0.13u ng=9 ; 1 mm of spine and 18 pins, about 300 fF
XPk3 ckd ck2 vdd vdd sg13_lv_pmos w=90u l=0.13u ng=23

* JOHNSON COUNTER
* Four flip-flops in a twisted ring, all on cki. Each stage takes outputs that settle one
* clock-to-output delay after the edge, so it has the rest of the period as setup. The
* ring steps through 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001 (q1 to q4). The
* fourth stage takes q3 and (qb1 or q2), which leaves that cycle as it is and brings each
* of the other eight states onto it within five periods, so the divider needs no reset.
XT1 qb4 cki q1 qb1 vdd vss div8_tspc
XT2 q1 cki q2 qb2 vdd vss div8_tspc
XT3 q2 cki q3 qb3 vdd vss div8_tspc
XT4 q3 qb1 q2 cki q4 qb4 vdd vss div8_tspc_and_or wq=1 ; drives the strobe latch

* STROBE LATCH
* q4 settles within half a period of the rising edge. A latch open while cki is low moves
* it to the falling edge, without the half-period setup race a falling-edge flip-flop
* would have; if q4 is late, the strobe comes late but never a period late. The latch
* drives the strobe chain directly, and rn must reach the rail while it is open, because
* it floats when the latch closes and the word clock is taken from it. From the pin
* to the local strobe of a 1:8 the falling edge passes about as many stages as the rising
* edge does to a shift register output, so the load comes half a period after the shift.
XPl1 pl q4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; takes rn to the rail before the latch closes
XPl2 rn cki pl vdd sg13_lv_pmos w=6u l=0.13u ng=2
XNl2 rn ckn nl vss sg13_lv_nmos w=1.75u l=0.13u  ; with the PMOS above, sets the load edge
XNl1 nl q4 vss vss sg13_lv_nmos w=1.75u l=0.13u

* STROBE SPINE DRIVER
XNs1 ld1 rn vss vss sg13_lv_nmos w=4u l=0.13u
XPs1 ld1 rn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=3
XNs2 ld2 ld1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XPs2 ld2 ld1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=8
XNs3 ld ld2 vss vss sg13_lv_nmos w=36u l=0.13u ng=9
XPs3 ld ld2 vdd vdd sg13_lv_pmos w=90u l=0.13u ng=23

* WORD CLOCK
* clk250 falls when ld rises, so the logic takes the words on the rising edge of clk250.
XNw1 w1 rn vss vss sg13_lv_nmos w=1u l=0.13u
XPw1 w1 rn vdd vdd sg13_lv_pmos w=2u l=0.13u
XNw2 clk250 w1 vss vss sg13_lv_nmos w=3u l=0.13u
XPw2 clk250 w1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

.ends div8
