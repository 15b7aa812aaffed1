.subckt ctle2 inp inn oap oan obp obn eq0 eq1 eq2 vbn vcc vdd vss

* LOADS
* 0.35 V drop at 2.5 mA sets the slicer input common mode
xrap vcc oap vss rppd w=4u l=1.885u           ; 140 ohm
xran vcc oan vss rppd w=4u l=1.885u
xrbp vcc obp vss rppd w=4u l=1.885u
xrbn vcc obn vss rppd w=4u l=1.885u
xwap oap vss cparasitic c=22f                 ; 150 um to the four preamplifiers of bank A, estimate
xwan oan vss cparasitic c=22f
xwbp obp vss cparasitic c=22f                 ; 150 um to bank B, estimate
xwbn obn vss cparasitic c=22f

* OUTPUT PAIRS
* Bank A and bank B each have their own collectors and share the emitters, the
* degeneration and the tails.
xqap oan inp ep vss npn13G2 Nx=2
xqan oap inn en vss npn13G2 Nx=2
xqbp obn inp ep vss npn13G2 Nx=2
xqbn obp inn en vss npn13G2 Nx=2

* SPLIT TAIL
xtp ep vbn tp vss npn13G2 Nx=10 m=5           ; 5 mA a side, 50 units
xrtp tp vss vss rppd w=1u l=5.3u m=50
xtn en vbn tn vss npn13G2 Nx=10 m=5
xrtn tn vss vss rppd w=1u l=5.3u m=50

* DEGENERATION
* 170 ohm with every leg off (code 7)
xrfix ep en vss rppd w=1u l=0.385u
xra0 ep ra0 vss rppd w=0.5u l=0.740u          ; leg of 1.05 kohm for eq0
xma0 ra0 g0b rb0 vss sg13_hv_nmos w=12u l=0.45u ng=2
xrb0 rb0 en vss rppd w=0.5u l=0.740u
xra1 ep ra1 vss rppd w=1u l=0.740u            ; 525 ohm for eq1
xma1 ra1 g1b rb1 vss sg13_hv_nmos w=24u l=0.45u ng=4
xrb1 rb1 en vss rppd w=1u l=0.740u
xra2 ep ra2 vss rppd w=2u l=0.738u            ; 262 ohm for eq2
xma2 ra2 g2b rb2 vss sg13_hv_nmos w=48u l=0.45u ng=8
xrb2 rb2 en vss rppd w=2u l=0.738u

* CAPACITOR BANK
* 9.5, 19 and 38 fF across the emitters, each as two halves around its switch, which
* sits at ground through its bleed resistors
xca0 ep ca0 cap_cmim w=3.56u l=3.56u
xcb0 cb0 en cap_cmim w=3.56u l=3.56u
xmc0 ca0 g0 cb0 vss sg13_hv_nmos w=5u l=0.45u
xla0 ca0 vss vss rppd w=0.5u l=18.96u         ; 10 kohm bleed
xlb0 cb0 vss vss rppd w=0.5u l=18.96u
xca1 ep ca1 cap_cmim w=5.03u l=5.03u
xcb1 cb1 en cap_cmim w=5.03u l=5.03u
xmc1 ca1 g1 cb1 vss sg13_hv_nmos w=10u l=0.45u ng=2
xla1 ca1 vss vss rppd w=0.5u l=18.96u
xlb1 cb1 vss vss rppd w=0.5u l=18.96u
xca2 ep ca2 cap_cmim w=7.12u l=7.12u
xcb2 cb2 en cap_cmim w=7.12u l=7.12u
xmc2 ca2 g2 cb2 vss sg13_hv_nmos w=20u l=0.45u ng=4
xla2 ca2 vss vss rppd w=0.5u l=18.96u
xlb2 cb2 vss vss rppd w=0.5u l=18.96u

* CODE LEVEL SHIFTERS
xs0 eq0 g0 g0b vcc vdd vss ctle2_shift
xs1 eq1 g1 g1b vcc vdd vss ctle2_shift
xs2 eq2 g2 g2b vcc vdd vss ctle2_shift

.ends ctle2

.subckt ctle2_shift in out outb vcc vdd vss
xpi inb in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xni inb in vss vss sg13_lv_nmos w=0.3u l=0.13u
xn1 outb in vss vss sg13_hv_nmos w=1u l=0.45u
xn2 out inb vss vss sg13_hv_nmos w=1u l=0.45u
xp1 outb out vcc vcc sg13_hv_pmos w=0.3u l=0.4u
xp2 out outb vcc vcc sg13_hv_pmos w=0.3u l=0.4u
.ends ctle2_shift
