* Positive-edge true single-phase clock flip-flop
.subckt des8_tspc d ck q vdd vss
XP1 p1 d vdd vdd sg13_lv_pmos w=1u l=0.13u
XP2 x ck p1 vdd sg13_lv_pmos w=1u l=0.13u
XN1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u
XP3 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XN2 y x n2 vss sg13_lv_nmos w=1u l=0.13u
XN3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u
XP4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u
XN4 qb ck n4 vss sg13_lv_nmos w=1u l=0.13u
XN5 n4 y vss vss sg13_lv_nmos w=1u l=0.13u
XN6 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XP6 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends des8_tspc

* Static master-slave flip-flop, loads on the rising edge of ckp
.subckt des8_msff d ckp ckn q vdd vss
XNm1 m ckn d vss sg13_lv_nmos w=0.5u l=0.13u
XPm1 m ckp d vdd sg13_lv_pmos w=0.5u l=0.13u
XNm2 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u
XPm2 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u
XNm3 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPm3 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNm4 m ckp mf vss sg13_lv_nmos w=0.3u l=0.13u
XPm4 m ckn mf vdd sg13_lv_pmos w=0.3u l=0.13u
XNs1 s ckp mb vss sg13_lv_nmos w=0.5u l=0.13u
XPs1 s ckn mb vdd sg13_lv_pmos w=0.5u l=0.13u
XNs2 q s vss vss sg13_lv_nmos w=1u l=0.13u        ; drives the word bus to the logic
XPs2 q s vdd vdd sg13_lv_pmos w=2u l=0.13u
XNs3 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u
XPs3 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNs4 s ckn sf vss sg13_lv_nmos w=0.3u l=0.13u
XPs4 s ckp sf vdd sg13_lv_pmos w=0.3u l=0.13u
.ends des8_msff

.subckt des8 d ck ld q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* INPUT BUFFERS
* The clock reaches the flip-flops six stages after the divider pin (four in the divider,
* two here), so the data passes six stages of about the same fan-out before the first
* flip-flop. Gate loads set the fan-out of the data stages.
XNd1 dn1 d vss vss sg13_lv_nmos w=0.7u l=0.13u
XPd1 dn1 d vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNd2 dn2 dn1 vss vss sg13_lv_nmos w=0.7u l=0.13u
XPd2 dn2 dn1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNd3 dn3 dn2 vss vss sg13_lv_nmos w=0.7u l=0.13u
XPd3 dn3 dn2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNd4 dn4 dn3 vss vss sg13_lv_nmos w=0.7u l=0.13u
XPd4 dn4 dn3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNd5 dn5 dn4 vss vss sg13_lv_nmos w=0.7u l=0.13u
XPd5 dn5 dn4 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNd6 dl dn5 vss vss sg13_lv_nmos w=0.7u l=0.13u
XPd6 dl dn5 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNg1 vss dn1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XPg1 vdd dn1 vdd vdd sg13_lv_pmos w=3u l=0.13u
XNg2 vss dn2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XPg2 vdd dn2 vdd vdd sg13_lv_pmos w=3u l=0.13u
XNg3 vss dn3 vss vss sg13_lv_nmos w=1.5u l=0.13u
XPg3 vdd dn3 vdd vdd sg13_lv_pmos w=3u l=0.13u
XNg4 vss dn4 vss vss sg13_lv_nmos w=1.5u l=0.13u
XPg4 vdd dn4 vdd vdd sg13_lv_pmos w=3u l=0.13u
XNg5 vss dn5 vss vss sg13_lv_nmos w=1.5u l=0.13u
XPg5 vdd dn5 vdd vdd sg13_lv_pmos w=3u l=0.13u
XNc1 ckn ck vss vss sg13_lv_nmos w=1u l=0.13u
XPc1 ckn ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XNc2 ckl ckn vss vss sg13_lv_nmos w=3u l=0.13u ; eight flip-flops, about 50 fF
XPc2 ckl ckn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XNl1 ldn ld vss vss sg13_lv_nmos w=0.7u l=0.13u
XPl1 ldn ld vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNl2 ldp ldn vss vss sg13_lv_nmos w=1.5u l=0.13u
XPl2 ldp ldn vdd vdd sg13_lv_pmos w=3u l=0.13u
XNl3 ldm ldp vss vss sg13_lv_nmos w=1.5u l=0.13u
XPl3 ldm ldp vdd vdd sg13_lv_pmos w=3u l=0.13u

* SHIFT REGISTER
* s1 holds the newest bit and s8 the oldest.
XS1 dl ckl s1 vdd vss des8_tspc
XS2 s1 ckl s2 vdd vss des8_tspc
XS3 s2 ckl s3 vdd vss des8_tspc
XS4 s3 ckl s4 vdd vss des8_tspc
XS5 s4 ckl s5 vdd vss des8_tspc
XS6 s5 ckl s6 vdd vss des8_tspc
XS7 s6 ckl s7 vdd vss des8_tspc
XS8 s7 ckl s8 vdd vss des8_tspc

* OUTPUT REGISTER
XO0 s8 ldp ldm q0 vdd vss des8_msff
XO1 s7 ldp ldm q1 vdd vss des8_msff
XO2 s6 ldp ldm q2 vdd vss des8_msff
XO3 s5 ldp ldm q3 vdd vss des8_msff
XO4 s4 ldp ldm q4 vdd vss des8_msff
XO5 s3 ldp ldm q5 vdd vss des8_msff
XO6 s2 ldp ldm q6 vdd vss des8_msff
XO7 s1 ldp ldm q7 vdd vss des8_msff

.ends des8
