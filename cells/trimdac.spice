.subckt trimdac outp outn b0 b1 b2 b3 b4 b5 bs vbdac vcc vss

* SIGN LEVEL SHIFTER
* as in thdac
XMld hn vss vcc vcc sg13_hv_pmos w=0.3u l=4u      ; 2.5 to 6 uA while bs is high
XMpd hn bs vss vss sg13_hv_nmos w=2u l=0.45u      ; holds hn under 10 mV at vdd 1.14 V
XMip hp hn vcc vcc sg13_hv_pmos w=2u l=0.45u      ; twice the NMOS, for a trip point near mid-supply
XMin hp hn vss vss sg13_hv_nmos w=1u l=0.45u
XMjp hq hp vcc vcc sg13_hv_pmos w=2u l=0.45u      ; as XMip
XMjn hq hp vss vss sg13_hv_nmos w=1u l=0.45u      ; as XMin

* SIGN SWITCHES
* bs = 1 sinks the current from outn
XMsn outn hp sum vss sg13_hv_nmos w=7.86u l=0.45u ng=6   ; 78 uA at full scale
XMsp outp hq sum vss sg13_hv_nmos w=7.86u l=0.45u ng=6

* KEEP-ALIVE
* holds the on sign switch in conduction at code 0, as in thdac
XMka sum vbdac vss vss sg13_hv_nmos w=0.3u l=10u

* BINARY UNITS
* A quarter of a threshold unit's W/L, so 1.24 uA at the same overdrive, on half its gate
* area. A trim step is a quarter of a threshold step, so its mismatch counts for less.
XMu0 d0 vbdac vss vss sg13_hv_nmos w=0.8u l=3.2u m=1
XMu1 d1 vbdac vss vss sg13_hv_nmos w=0.8u l=3.2u m=2
XMu2 d2 vbdac vss vss sg13_hv_nmos w=0.8u l=3.2u m=4
XMu3 d3 vbdac vss vss sg13_hv_nmos w=0.8u l=3.2u m=8
XMu4 d4 vbdac vss vss sg13_hv_nmos w=0.8u l=3.2u m=16
XMu5 d5 vbdac vss vss sg13_hv_nmos w=0.8u l=3.2u m=32

* BIT SWITCHES
* thin oxide under the cascode, as in thdac
XMk0 sum b0 d0 vss sg13_lv_nmos w=0.26u l=0.13u m=1  ; 0.26 um a unit, the threshold DAC's width per microampere
XMk1 sum b1 d1 vss sg13_lv_nmos w=0.26u l=0.13u m=2
XMk2 sum b2 d2 vss sg13_lv_nmos w=0.26u l=0.13u m=4
XMk3 sum b3 d3 vss sg13_lv_nmos w=0.26u l=0.13u m=8
XMk4 sum b4 d4 vss sg13_lv_nmos w=0.26u l=0.13u m=16
XMk5 sum b5 d5 vss sg13_lv_nmos w=0.26u l=0.13u m=32

.ends trimdac
