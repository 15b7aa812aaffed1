.subckt clkbuf ip in ckp ckn cdp cdn vbn vcc vss

* WIRE FROM PI_CORE
XWip ip vss cparasitic c=5f                     ; 50 um
XWin in vss cparasitic c=5f                     ; 50 um

* PREDRIVER
XQp1 an ip e vss npn13G2 Nx=1                   ; Nx=1 keeps the Miller load on the limiter low
XQp2 ap in e vss npn13G2 Nx=1
XQpt e vbn et vss npn13G2 Nx=8 m=2              ; 1.6 mA
XRpt et vss vss rppd w=1u l=5.3u m=16
XRpa vcc ap vss rppd w=2u l=1.1u                ; 178 ohm: 0.275 V, 0.25 to 0.3 V over the rppd corners
XRpb vcc an vss rppd w=2u l=1.1u

* SLICER CLOCK FOLLOWERS
XQf1 vcc ap ckp vss npn13G2 Nx=2
XQf2 vcc an ckn vss npn13G2 Nx=2
XQft1 cf1 vbn ft1 vss npn13G2 Nx=10 m=2         ; 2 mA pulls down 16 latch clock pairs in 17 ps
XRft1 ft1 vss vss rppd w=1u l=5.3u m=20
XRfc1 ckp cf1 vss rppd w=4u l=1.27u             ; 100 ohm keeps the sink under 1.6 V Vce at ff_cold
XQft2 cf2 vbn ft2 vss npn13G2 Nx=10 m=2
XRft2 ft2 vss vss rppd w=1u l=5.3u m=20
XRfc2 ckn cf2 vss rppd w=4u l=1.27u
XWckp ckp vss cparasitic c=45f                  ; 300 um to the slicers
XWckn ckn vss cparasitic c=45f                  ; 300 um

* DIVIDER CLOCK FOLLOWERS
XQd1 vcc ap cdp vss npn13G2 Nx=1
XQd2 vcc an cdn vss npn13G2 Nx=1
XQdt1 cd1 vbn dt1 vss npn13G2 Nx=5              ; 0.5 mA for two latch clock pairs
XRdt1 dt1 vss vss rppd w=1u l=5.3u m=5
XRdc1 cdp cd1 vss rppd w=1u l=1.27u             ; 400 ohm, Vce limit as above
XQdt2 cd2 vbn dt2 vss npn13G2 Nx=5
XRdt2 dt2 vss vss rppd w=1u l=5.3u m=5
XRdc2 cdn cd2 vss rppd w=1u l=1.27u
XWcdp cdp vss cparasitic c=10f                  ; 100 um to the first divider
XWcdn cdn vss cparasitic c=10f                  ; 100 um
.ends clkbuf
