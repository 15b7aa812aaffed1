.subckt gray t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vbn vcc vss

* MSB BUFFER
* the emitter resistor drops 0.2 V so the tail stays under 1.6 V with its pair driven at level A
XRmp vcc msbp vss rppd w=2u l={(467-35)/128.5*1u}  ; 0.28 V at 0.6 mA
XRmn vcc msbn vss rppd w=2u l={(467-35)/128.5*1u}
XQmp msbn t2p em vss npn13G2 Nx=1
XQmn msbp t2n em vss npn13G2 Nx=1
XRme em tm vss rppd w=1u l=7.5u m=6
XQmt tm vbn dm vss npn13G2 Nx=6
XRmt dm vss vss rppd w=1u l=5.3u m=6

* T3 FOLLOWERS
XQfp vcc t3p f3p vss npn13G2 Nx=1
XQfn vcc t3n f3n vss npn13G2 Nx=1
XRcp f3p cfp vss rppd w=1u l=7.5u m=2
XQsp cfp vbn efp vss npn13G2 Nx=2
XRsp efp vss vss rppd w=1u l=5.3u m=2
XRcn f3n cfn vss rppd w=1u l=7.5u m=2
XQsn cfn vbn efn vss npn13G2 Nx=2
XRsn efn vss vss rppd w=1u l=5.3u m=2

* LSB XOR
* t3 steers the tail, t1 switches on top: lsb follows t1 when t3 is low and its inverse when t3 is high
XRlp vcc lsbp vss rppd w=2u l={(311-35)/128.5*1u}  ; 0.28 V at 0.9 mA
XRln vcc lsbn vss rppd w=2u l={(311-35)/128.5*1u}
XQhp lsbp t1p eh vss npn13G2 Nx=1
XQhn lsbn t1n eh vss npn13G2 Nx=1
XQlp lsbn t1p el vss npn13G2 Nx=1
XQln lsbp t1n el vss npn13G2 Nx=1
XQsh eh f3p tl vss npn13G2 Nx=1
XQsl el f3n tl vss npn13G2 Nx=1
XQlt tl vbn dl vss npn13G2 Nx=9
XRlt dl vss vss rppd w=1u l=5.3u m=9

* OUTPUT WIRES
* 150 um to dmx1 on each output
XWmp msbp vss cparasitic c=15f
XWmn msbn vss cparasitic c=15f
XWlp lsbp vss cparasitic c=15f
XWln lsbn vss cparasitic c=15f

.ends gray
