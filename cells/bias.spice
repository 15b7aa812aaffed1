* Bias from the 100 uA reference
.subckt bias iref vbn ibdac ibpi vcc vss

* REFERENCE UNIT
* 100 uA in Nx=1 over 1.4 kohm; every CML tail copies this at equal current density
XRcref iref cref vss rppd w=1u l=11.27u         ; 3 kohm: 0.3 V off Vce, about 1.65 V by hand at ff_cold without it
XQref cref vbn eref vss npn13G2 Nx=1
XRref eref vss vss rppd w=1u l=5.3u

* BETA HELPER
* carries the base current of every tail on vbn (about 0.4 mA at ss_cold)
XRcbh vcc cbh vss rppd w=1u l=3.75u             ; 1 kohm: limits the helper when tails saturate, and takes 0.1 to 0.5 V off its Vce
XRcbl cbh vss vss rppd w=0.5u l=23u             ; 12 kohm: 0.2 V more across XRcbh while the helper carries little
XQbh cbh iref vbn vss npn13G2 Nx=4
XRbh vbn vss vss rppd w=0.5u l=20u              ; 100 uA standing current keeps the helper on
XCbn vbn vss cap_cmim w=20u l=20u               ; 0.6 pF holds vbn against tail kickback

* CURRENT OUTPUTS
* sinks for the slicer DAC reference and the interpolator replica, one unit each
XRcdac ibdac cdac vss rppd w=1u l=7.5u           ; 2 kohm: 0.2 V off Vce, which passed 1.6 V while vbn lagged a ramp
XQdac cdac vbn edac vss npn13G2 Nx=1
XRdac edac vss vss rppd w=1u l=5.3u
XQpd ibpi ibpi dpi vss npn13G2 Nx=1              ; one Vbe off XQpi's Vce, which holds at low current
XRcpi dpi cpi vss rppd w=1u l=11.27u            ; 3 kohm: XQpi at 0.73 V Vce at ss_cold, 1.13 V at ff_cold
XQpi cpi vbn epi vss npn13G2 Nx=1
XRpi epi vss vss rppd w=1u l=5.3u

* STANDBY BIAS
* Holds vbn at 42 to 75 % of its reference level while the reference is off, so no HBT waits
* at vcc with its current gone. XQsr copies the reference unit at the standby current and
* XQsl shifts it up by the Vbe that XQsf loses again. With the reference on, vbn sits above
* the standby level and XQsf takes over part of the helper's load, which moves the tail
* currents by its base current alone. The standby current must stay under the reference at
* every corner, or it sets vbn in place of the reference.
XRsb vcc sbf vss rppd w=1u l=60u                ; 15.6 kohm: 75 % at ff_cold, where vcc is highest
XQsl sbf sbf sbd vss npn13G2 Nx=1
XQsr sbd sbd sbe vss npn13G2 Nx=1
XRsr sbe vss vss rppd w=1u l=5.3u
XQsf cbh sbf vbn vss npn13G2 Nx=4               ; shares the helper's collector resistor and its limit

.ends bias
