.subckt thdac outp outn b0 b1 b2 b3 b4 b5 b6 bs vbdac vcc vss

* SIGN LEVEL SHIFTER
* A 1.2 V gate cannot turn a thick-oxide switch on at 0.4 to 0.9 V, so the
* sign switches get vcc-level gates. The shifter is a pull-down against a
* load, not a cross-coupled pair, so it has one operating point. The switch
* gates hang on two inverters, so the load only charges hn and the sign is
* right within 2 ns of vcc and of a code change.
XMld hn vss vcc vcc sg13_hv_pmos w=0.3u l=4u      ; 2.5 to 6 uA while bs is high
XMpd hn bs vss vss sg13_hv_nmos w=2u l=0.45u      ; holds hn under 10 mV at vdd 1.14 V
XMip hp hn vcc vcc sg13_hv_pmos w=2u l=0.45u      ; twice the NMOS, for a trip point near mid-supply
XMin hp hn vss vss sg13_hv_nmos w=1u l=0.45u      ; with XMip, drives the 30 um gate of XMsn
XMjp hq hp vcc vcc sg13_hv_pmos w=2u l=0.45u      ; as XMip
XMjn hq hp vss vss sg13_hv_nmos w=1u l=0.45u      ; as XMin, for XMsp

* SIGN SWITCHES
* bs = 1 sinks the current from outn
XMsn outn hp sum vss sg13_hv_nmos w=30u l=0.45u ng=6   ; 0.63 mA at full scale
XMsp outp hq sum vss sg13_hv_nmos w=30u l=0.45u ng=6

* KEEP-ALIVE
* At code 0 every bit is off and nothing else holds sum, so a trickle keeps
* the sign switch on. About 0.15 uA by its size ratio, 0.06 mV of threshold.
XMka sum vbdac vss vss sg13_hv_nmos w=0.3u l=10u

* BINARY UNITS
* 4.94 uA a unit, copied from the forty sense units in dacbias
XMu0 d0 vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=1    ; 4.8 um2, 0.15 of an 8/4 um unit's gate, for about twice its mismatch
XMu1 d1 vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=2
XMu2 d2 vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=4
XMu3 d3 vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=8
XMu4 d4 vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=16
XMu5 d5 vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=32
XMu6 d6 vbdac vss vss sg13_hv_nmos w=2.2u l=2.2u m=64

* BIT SWITCHES
* Thin oxide is safe here, because the cascode above holds sum under 1 V. An off
* unit pulls its own drain to vss, so no node is left floating.
XMk0 sum b0 d0 vss sg13_lv_nmos w=1u l=0.13u m=1     ; 1 um a unit in every bit, so every unit sees the same drop
XMk1 sum b1 d1 vss sg13_lv_nmos w=1u l=0.13u m=2
XMk2 sum b2 d2 vss sg13_lv_nmos w=1u l=0.13u m=4
XMk3 sum b3 d3 vss sg13_lv_nmos w=1u l=0.13u m=8
XMk4 sum b4 d4 vss sg13_lv_nmos w=1u l=0.13u m=16
XMk5 sum b5 d5 vss sg13_lv_nmos w=1u l=0.13u m=32
XMk6 sum b6 d6 vss sg13_lv_nmos w=1u l=0.13u m=64

.ends thdac
