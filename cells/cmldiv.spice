.subckt cmldiv ckp ckn ip in qp qn iap ian vbn vcc vss units=6 ifollow=6 qfollow=6

* DIVIDER LOOP
* the second latch feeds back crossed, so the loop toggles once per input cycle; I changes after
* the rising edge of ckp - ckn and Q after the falling edge
XLi lq_n lq_p ckp ckn iap ian vbn vcc vss cml_latch units={units}
XLq iap ian ckn ckp lq_p lq_n vbn vcc vss cml_latch units={units}

* I FOLLOWERS
* 0.2 V across each sink's collector resistor keeps the sink under 1.6 V at 2.625 V and -20 C
XQip vcc iap ip vss npn13G2 Nx=1
XQin vcc ian in vss npn13G2 Nx=1
XRcip ip csip vss rppd w=1u l=7.5u m={ifollow}
XQsip csip vbn esip vss npn13G2 Nx={ifollow}
XRsip esip vss vss rppd w=1u l=5.3u m={ifollow}
XRcin in csin vss rppd w=1u l=7.5u m={ifollow}
XQsin csin vbn esin vss npn13G2 Nx={ifollow}
XRsin esin vss vss rppd w=1u l=5.3u m={ifollow}

* Q FOLLOWERS
XQqp vcc lq_p qp vss npn13G2 Nx=1
XQqn vcc lq_n qn vss npn13G2 Nx=1
XRcqp qp csqp vss rppd w=1u l=7.5u m={qfollow}
XQsqp csqp vbn esqp vss npn13G2 Nx={qfollow}
XRsqp esqp vss vss rppd w=1u l=5.3u m={qfollow}
XRcqn qn csqn vss rppd w=1u l=7.5u m={qfollow}
XQsqn csqn vbn esqn vss npn13G2 Nx={qfollow}
XRsqn esqn vss vss rppd w=1u l=5.3u m={qfollow}

.ends cmldiv
