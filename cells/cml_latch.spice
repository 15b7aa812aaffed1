.subckt cml_latch dp dn ckp ckn qp qn vbn vcc vss units=6

* LOADS
* 2.8 kohm over the tail units gives 0.28 V of swing at any tail size
XRp vcc qp vss rppd w=2u l={(2800/units-35)/128.5*1u}
XRn vcc qn vss rppd w=2u l={(2800/units-35)/128.5*1u}

* DATA AND REGENERATION PAIRS
XQdp qn dp etrack vss npn13G2 Nx=1  ; one unit: fT 190 to 380 GHz from 0.2 to 1 mA
XQdn qp dn etrack vss npn13G2 Nx=1
XQrp qn qp ehold vss npn13G2 Nx=1
XQrn qp qn ehold vss npn13G2 Nx=1

* CLOCK PAIR
XQcp etrack ckp etail vss npn13G2 Nx=1
XQcn ehold ckn etail vss npn13G2 Nx=1

* TAIL
XQt etail vbn edeg vss npn13G2 Nx={units}
XRt edeg vss vss rppd w=1u l=5.3u m={units}

.ends cml_latch
