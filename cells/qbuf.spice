.subckt qbuf ck0 ck90 ck180 ck270 ip in qp qn vbn vcc vss

* TERMINATION
XRt0 ck0 vt vss rppd w=8u l=1.25u               ; 49 ohm
XRt90 ck90 vt vss rppd w=8u l=1.25u
XRt180 ck180 vt vss rppd w=8u l=1.25u
XRt270 ck270 vt vss rppd w=8u l=1.25u

* CENTRE TAP
* One Vbe and 0.2 V under vcc, so the input pairs keep their tail above 0.3 V at ss_cold
* and their Vbc under 0.3 V at ff_cold.
XQvd vcc vcc vtd vss npn13G2 Nx=1
XRvt vtd vt vss rppd w=1u l=7.5u                ; 2 kohm
XQvt vt vbn vte vss npn13G2 Nx=1                ; 100 uA
XRvte vte vss vss rppd w=1u l=5.3u
XCvt vt vss cap_cmim w=25u l=25u                ; 0.94 pF

* I AND Q BUFFERS
XQi1 in ck0 ei vss npn13G2 Nx=1
XQi2 ip ck180 ei vss npn13G2 Nx=1
XQit ei vbn eit vss npn13G2 Nx=4                ; 0.4 mA
XRit eit vss vss rppd w=1u l=5.3u m=4
XQq1 qn ck90 eq vss npn13G2 Nx=1
XQq2 qp ck270 eq vss npn13G2 Nx=1
XQqt eq vbn eqt vss npn13G2 Nx=4
XRqt eqt vss vss rppd w=1u l=5.3u m=4

* LOADS
XQx vcc vcc x vss npn13G2 Nx=2                  ; one Vbe of level shift to level B
XRip x ip vss rppd w=1u l=2u                    ; 590 ohm: 0.24 V swing, 12 ps into the select stage
XRin x in vss rppd w=1u l=2u
XRqp x qp vss rppd w=1u l=2u
XRqn x qn vss rppd w=1u l=2u

* WIRES TO PI_CORE
XWip ip vss cparasitic c=10f                    ; 100 um
XWin in vss cparasitic c=10f                    ; 100 um
XWqp qp vss cparasitic c=10f                    ; 100 um
XWqn qn vss cparasitic c=10f                    ; 100 um
.ends qbuf
