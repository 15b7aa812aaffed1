.subckt ctle1 inp inn outp outn eq0 eq1 eq2 cal vbn vcc vdd vss

* LOADS
* The common resistor takes half of the 0.55 V drop, so the differential load and with it
* the degeneration stay small against the emitter capacitance of the tails. The drop
* splits the headroom between the forward Vbc of this pair at ss_cold and the Vce of the
* CTLE2 pairs, which both grow with the peaked swing at code 7.
xrcm vcc top vss rppd w=12u l=1.99u           ; 49 ohm, 6 mA
xrlp top outp vss rppd w=4u l=1.038u          ; 85 ohm, 3 mA
xrln top outn vss rppd w=4u l=1.038u

* PAIR
xqp outn inp ep vss npn13G2 Nx=2
xqn outp inn en vss npn13G2 Nx=2
xwp outp vss cparasitic c=8f                  ; 50 um to CTLE2, estimate
xwn outn vss cparasitic c=8f

* SPLIT TAIL
xtp ep vbn tp vss npn13G2 Nx=10 m=3           ; 3 mA a side, 30 units
xrtp tp vss vss rppd w=1u l=5.3u m=30
xtn en vbn tn vss npn13G2 Nx=10 m=3
xrtn tn vss vss rppd w=1u l=5.3u m=30

* DEGENERATION
* 410 ohm with every leg off (code 7), the legs switch in at the low codes
xrfix ep en vss rppd w=1u l=1.308u
xra0 ep ra0 vss rppd w=0.5u l=2.615u          ; leg of 3 kohm for eq0
xma0 ra0 g0b rb0 vss sg13_hv_nmos w=6u l=0.45u
xrb0 rb0 en vss rppd w=0.5u l=2.615u
xra1 ep ra1 vss rppd w=0.5u l=1.173u          ; 1.5 kohm for eq1
xma1 ra1 g1b rb1 vss sg13_hv_nmos w=12u l=0.45u ng=2
xrb1 rb1 en vss rppd w=0.5u l=1.173u
xra2 ep ra2 vss rppd w=1u l=1.173u            ; 750 ohm for eq2
xma2 ra2 g2b rb2 vss sg13_hv_nmos w=24u l=0.45u ng=4
xrb2 rb2 en vss rppd w=1u l=1.173u

* CAPACITOR BANK
* 4, 8 and 16 fF across the emitters, each as two halves around its switch. The bleed
* resistors hold the switch nodes at ground. A bleed across a capacitor instead would form
* a doublet near 0.3 GHz and a long tail in the pulse response.
xca0 ep ca0 cap_cmim w=2.31u l=2.31u
xcb0 cb0 en cap_cmim w=2.31u l=2.31u
xmc0 ca0 g0 cb0 vss sg13_hv_nmos w=2.5u l=0.45u
xla0 ca0 vss vss rppd w=0.5u l=18.96u         ; 10 kohm bleed
xlb0 cb0 vss vss rppd w=0.5u l=18.96u
xca1 ep ca1 cap_cmim w=3.27u l=3.27u
xcb1 cb1 en cap_cmim w=3.27u l=3.27u
xmc1 ca1 g1 cb1 vss sg13_hv_nmos w=5u l=0.45u ng=2
xla1 ca1 vss vss rppd w=0.5u l=18.96u
xlb1 cb1 vss vss rppd w=0.5u l=18.96u
xca2 ep ca2 cap_cmim w=4.62u l=4.62u
xcb2 cb2 en cap_cmim w=4.62u l=4.62u
xmc2 ca2 g2 cb2 vss sg13_hv_nmos w=10u l=0.45u ng=4
xla2 ca2 vss vss rppd w=0.5u l=18.96u
xlb2 cb2 vss vss rppd w=0.5u l=18.96u

* LOW-FREQUENCY SHELF
* With eq2 set, 100 fF through about 2 kohm lifts the gain by about 1.5 dB near 1 GHz,
* against the slow part of the channel loss that the upper zero leaves as a long tail.
xcxa ep xa cap_cmim w=11.5u l=11.5u
xrx xa xc vss rppd w=0.5u l=2.2u              ; 1.3 kohm
xmx xc g2 xb vss sg13_hv_nmos w=2u l=0.45u
xcxb xb en cap_cmim w=11.5u l=11.5u
xlxa xa vss vss rppd w=0.5u l=18.96u
xlxb xb vss vss rppd w=0.5u l=18.96u

* CALIBRATION STEERING
* With cal set the steering bases sit 0.41 to 0.54 V above the input pair's, so each tail
* leaves the input pair and splits evenly between the outputs, whatever the pads carry. Two devices on
* each emitter node, one to each output, cancel what the input pair's capacitance couples in.
* Out of cal the bases sit below the emitters.
xqsp outp sb ep vss npn13G2 Nx=1                ; Nx=1: two a node take the 3 mA tail, least junction load on the outputs
xqsq outn sb ep vss npn13G2 Nx=1
xqsn outp sb en vss npn13G2 Nx=1
xqso outn sb en vss npn13G2 Nx=1
xrsu vcc sb vss rhigh w=0.5u l=16u            ; divider: 0.2 vcc out of cal
xrsd sb vss vss rhigh w=0.5u l=4u
xmss vcc gcb ss vcc sg13_hv_pmos w=10u l=0.4u ng=2   ; a few hundred ohm, small beside xrss
xrss ss sb vss rppd w=0.5u l=1.8u             ; 0.86 to 0.90 vcc with cal set, base current included
xcsb sb vss cap_cmim w=20u l=20u              ; holds the bases at 8 GHz

* CODE LEVEL SHIFTERS
* The emitters sit at 0.5 to 1.1 V, so the switches are thick-oxide with gates at vcc.
xs0 eq0 g0 g0b vcc vdd vss ctle1_shift
xs1 eq1 g1 g1b vcc vdd vss ctle1_shift
xs2 eq2 g2 g2b vcc vdd vss ctle1_shift
xsc cal gc gcb vcc vdd vss ctle1_shift

.ends ctle1

.subckt ctle1_shift in out outb vcc vdd vss
xpi inb in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xni inb in vss vss sg13_lv_nmos w=0.3u l=0.13u
xn1 outb in vss vss sg13_hv_nmos w=1u l=0.45u
xn2 out inb vss vss sg13_hv_nmos w=1u l=0.45u
xp1 outb out vcc vcc sg13_hv_pmos w=0.3u l=0.4u
xp2 out outb vcc vcc sg13_hv_pmos w=0.3u l=0.4u
.ends ctle1_shift
