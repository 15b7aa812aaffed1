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
XQbh cbh iref vbn vss npn13G2 Nx=4
XRbh vbn vss vss rppd w=0.5u l=20u              ; 100 uA standing current keeps the helper on
XCbn vbn vss cap_cmim w=20u l=20u               ; 0.6 pF holds vbn against tail kickback

* CURRENT OUTPUTS
* sinks for the slicer DAC reference and the interpolator replica, one unit each
XQdac ibdac vbn edac vss npn13G2 Nx=1
XRdac edac vss vss rppd w=1u l=5.3u
XRcpi ibpi cpi vss rppd w=1u l=33u              ; 8.6 kohm: 0.86 V off Vce, 2.06 V at tt without it
XQpi cpi vbn epi vss npn13G2 Nx=1
XRpi epi vss vss rppd w=1u l=5.3u

.ends bias
