* two levels of subcircuits around three HBTs, one of them with its emitter on ground
.subckt pair inp inn outp outn tail vcc vss
XQa outn inp tail vss npn13G2 Nx=1
XQb outp inn tail vss npn13G2 Nx=1
XR1 vcc outp vss rppd w=1u l=2u
.ends pair
.subckt stage inp inn outp outn vbn vcc vss units=2
Xp inp inn outp outn t vcc vss pair
XQt t vbn vss vss npn13G2 Nx={units}
.ends stage
