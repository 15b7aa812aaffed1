.subckt term inp inn t0 t1 t2 t3 vcc vdd vss

* MAIN LEGS
* 58.75 ohm each, the top of the trim range, reached at code 0 with every trim leg open
xrmp inp ct vss rppd w=8u l=1.538u
xrmn inn ct vss rppd w=8u l=1.538u

* CENTRE TAP
* 0.69 vcc is the CTLE1 input common mode. 400 uA keeps the drop from the CTLE1 base
* current small. The decoupling returns to vcc, so the tap follows the vcc ramp at power-up
* instead of trailing it while the CTLE1 collectors are already near vcc.
xrtop vcc ct vss rppd w=1u l=7.19u            ; 1.94 kohm
xrbot ct vss vss rppd w=1u l=16.31u           ; 4.31 kohm
xcct ct vcc cap_cmim w=30u l=30u              ; 1.35 pF

* TRIM LEGS
* Each leg is a thick-oxide PMOS across the pads, sized for its binary share of
* 0.27 mS differential steps. The switch is the whole leg, because a series resistor
* would need a wider switch and more capacitance at the pad. The wells sit on the
* centre tap for a lower threshold, and the pads swing at most 0.25 V above it.
xmt0 inp g0 inn ct sg13_hv_pmos w=2.25u l=0.4u
xmt1 inp g1 inn ct sg13_hv_pmos w=4.5u l=0.4u
xmt2 inp g2 inn ct sg13_hv_pmos w=9u l=0.4u ng=2
xmt3 inp g3 inn ct sg13_hv_pmos w=18u l=0.4u ng=4

* CODE LEVEL SHIFTERS
* outputs low when the code bit is high, which turns the PMOS on
xs0 t0 g0 vcc vdd vss term_shift
xs1 t1 g1 vcc vdd vss term_shift
xs2 t2 g2 vcc vdd vss term_shift
xs3 t3 g3 vcc vdd vss term_shift

.ends term

.subckt term_shift in outb vcc vdd vss
xpi inb in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xni inb in vss vss sg13_lv_nmos w=0.3u l=0.13u
xn1 outb in vss vss sg13_hv_nmos w=1u l=0.45u
xn2 out inb vss vss sg13_hv_nmos w=1u l=0.45u
xp1 outb out vcc vcc sg13_hv_pmos w=0.3u l=0.4u
xp2 out outb vcc vcc sg13_hv_pmos w=0.3u l=0.4u
.ends term_shift
