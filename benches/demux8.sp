demux8: two CMOS 1:8s on the shared divide-by-8 at 2 Gb/s

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* CML SOURCE
* Level-A driver standing in for dmx2: 300 uA tail, 910 ohm loads.
.subckt cmlsrc ip in op on vbn vcc vss
XQ1 on ip e vss npn13G2 Nx=2
XQ2 op in e vss npn13G2 Nx=2
XQt e vbn et vss npn13G2 Nx=3
XRt et vss vss rppd w=1u l=5.3u m=3
XRp vcc op vss rppd w=2u l=7u
XRn vcc on vss rppd w=2u l=7u
.ends cmlsrc

* PATTERNS
* Clock edges at 1.5 ns + k x 500 ps. Bit n of stream A is centred 60 ps before clock
* edge n and bit n of stream B 60 ps after it, the two ends of the dmx2 alignment.
* Bits start at n = -8; sources swing 0.4 V through 50 ohm around vcc - 0.25 V.
vsap sap vcc pwl(
+ 0p -0.45 170p -0.45 210p -0.05 670p -0.05 710p -0.45 1670p -0.45
+ 1710p -0.05 4170p -0.05 4210p -0.45 4670p -0.45 4710p -0.05 5170p -0.05
+ 5210p -0.45 7170p -0.45 7210p -0.05 8670p -0.05 8710p -0.45 10170p -0.45
+ 10210p -0.05 10670p -0.05 10710p -0.45 11670p -0.45 11710p -0.05 12170p -0.05
+ 12210p -0.45 13170p -0.45 13210p -0.05 14170p -0.05 14210p -0.45 14670p -0.45
+ 14710p -0.05 15670p -0.05 15710p -0.45 16170p -0.45 16210p -0.05 16670p -0.05
+ 16710p -0.45 17170p -0.45 17210p -0.05 18170p -0.05 18210p -0.45 18670p -0.45
+ 18710p -0.05 20670p -0.05 20710p -0.45 21170p -0.45 21210p -0.05 22170p -0.05
+ 22210p -0.45 23670p -0.45 23710p -0.05 24670p -0.05 24710p -0.45 )
vsan san vcc pwl(
+ 0p -0.05 170p -0.05 210p -0.45 670p -0.45 710p -0.05 1670p -0.05
+ 1710p -0.45 4170p -0.45 4210p -0.05 4670p -0.05 4710p -0.45 5170p -0.45
+ 5210p -0.05 7170p -0.05 7210p -0.45 8670p -0.45 8710p -0.05 10170p -0.05
+ 10210p -0.45 10670p -0.45 10710p -0.05 11670p -0.05 11710p -0.45 12170p -0.45
+ 12210p -0.05 13170p -0.05 13210p -0.45 14170p -0.45 14210p -0.05 14670p -0.05
+ 14710p -0.45 15670p -0.45 15710p -0.05 16170p -0.05 16210p -0.45 16670p -0.45
+ 16710p -0.05 17170p -0.05 17210p -0.45 18170p -0.45 18210p -0.05 18670p -0.05
+ 18710p -0.45 20670p -0.45 20710p -0.05 21170p -0.05 21210p -0.45 22170p -0.45
+ 22210p -0.05 23670p -0.05 23710p -0.45 24670p -0.45 24710p -0.05 )
vsbp sbp vcc pwl(
+ 0p -0.45 790p -0.45 830p -0.05 1790p -0.05 1830p -0.45 2290p -0.45
+ 2330p -0.05 2790p -0.05 2830p -0.45 3790p -0.45 3830p -0.05 4290p -0.05
+ 4330p -0.45 4790p -0.45 4830p -0.05 6290p -0.05 6330p -0.45 6790p -0.45
+ 6830p -0.05 8290p -0.05 8330p -0.45 9290p -0.45 9330p -0.05 10290p -0.05
+ 10330p -0.45 11290p -0.45 11330p -0.05 11790p -0.05 11830p -0.45 12290p -0.45
+ 12330p -0.05 12790p -0.05 12830p -0.45 13290p -0.45 13330p -0.05 13790p -0.05
+ 13830p -0.45 14290p -0.45 14330p -0.05 17790p -0.05 17830p -0.45 20790p -0.45
+ 20830p -0.05 21290p -0.05 21330p -0.45 23790p -0.45 23830p -0.05 24790p -0.05
+ 24830p -0.45 )
vsbn sbn vcc pwl(
+ 0p -0.05 790p -0.05 830p -0.45 1790p -0.45 1830p -0.05 2290p -0.05
+ 2330p -0.45 2790p -0.45 2830p -0.05 3790p -0.05 3830p -0.45 4290p -0.45
+ 4330p -0.05 4790p -0.05 4830p -0.45 6290p -0.45 6330p -0.05 6790p -0.05
+ 6830p -0.45 8290p -0.45 8330p -0.05 9290p -0.05 9330p -0.45 10290p -0.45
+ 10330p -0.05 11290p -0.05 11330p -0.45 11790p -0.45 11830p -0.05 12290p -0.05
+ 12330p -0.45 12790p -0.45 12830p -0.05 13290p -0.05 13330p -0.45 13790p -0.45
+ 13830p -0.05 14290p -0.05 14330p -0.45 17790p -0.45 17830p -0.05 20790p -0.05
+ 20830p -0.45 21290p -0.45 21330p -0.05 23790p -0.05 23830p -0.45 24790p -0.45
+ 24830p -0.05 )
vscp scp vcc pwl(
+ 0p -0.45 1480p -0.45 1520p -0.05 1730p -0.05 1770p -0.45 1980p -0.45
+ 2020p -0.05 2230p -0.05 2270p -0.45 2480p -0.45 2520p -0.05 2730p -0.05
+ 2770p -0.45 2980p -0.45 3020p -0.05 3230p -0.05 3270p -0.45 3480p -0.45
+ 3520p -0.05 3730p -0.05 3770p -0.45 3980p -0.45 4020p -0.05 4230p -0.05
+ 4270p -0.45 4480p -0.45 4520p -0.05 4730p -0.05 4770p -0.45 4980p -0.45
+ 5020p -0.05 5230p -0.05 5270p -0.45 5480p -0.45 5520p -0.05 5730p -0.05
+ 5770p -0.45 5980p -0.45 6020p -0.05 6230p -0.05 6270p -0.45 6480p -0.45
+ 6520p -0.05 6730p -0.05 6770p -0.45 6980p -0.45 7020p -0.05 7230p -0.05
+ 7270p -0.45 7480p -0.45 7520p -0.05 7730p -0.05 7770p -0.45 7980p -0.45
+ 8020p -0.05 8230p -0.05 8270p -0.45 8480p -0.45 8520p -0.05 8730p -0.05
+ 8770p -0.45 8980p -0.45 9020p -0.05 9230p -0.05 9270p -0.45 9480p -0.45
+ 9520p -0.05 9730p -0.05 9770p -0.45 9980p -0.45 10020p -0.05 10230p -0.05
+ 10270p -0.45 10480p -0.45 10520p -0.05 10730p -0.05 10770p -0.45 10980p -0.45
+ 11020p -0.05 11230p -0.05 11270p -0.45 11480p -0.45 11520p -0.05 11730p -0.05
+ 11770p -0.45 11980p -0.45 12020p -0.05 12230p -0.05 12270p -0.45 12480p -0.45
+ 12520p -0.05 12730p -0.05 12770p -0.45 12980p -0.45 13020p -0.05 13230p -0.05
+ 13270p -0.45 13480p -0.45 13520p -0.05 13730p -0.05 13770p -0.45 13980p -0.45
+ 14020p -0.05 14230p -0.05 14270p -0.45 14480p -0.45 14520p -0.05 14730p -0.05
+ 14770p -0.45 14980p -0.45 15020p -0.05 15230p -0.05 15270p -0.45 15480p -0.45
+ 15520p -0.05 15730p -0.05 15770p -0.45 15980p -0.45 16020p -0.05 16230p -0.05
+ 16270p -0.45 16480p -0.45 16520p -0.05 16730p -0.05 16770p -0.45 16980p -0.45
+ 17020p -0.05 17230p -0.05 17270p -0.45 17480p -0.45 17520p -0.05 17730p -0.05
+ 17770p -0.45 17980p -0.45 18020p -0.05 18230p -0.05 18270p -0.45 18480p -0.45
+ 18520p -0.05 18730p -0.05 18770p -0.45 18980p -0.45 19020p -0.05 19230p -0.05
+ 19270p -0.45 19480p -0.45 19520p -0.05 19730p -0.05 19770p -0.45 19980p -0.45
+ 20020p -0.05 20230p -0.05 20270p -0.45 20480p -0.45 20520p -0.05 20730p -0.05
+ 20770p -0.45 20980p -0.45 21020p -0.05 21230p -0.05 21270p -0.45 21480p -0.45
+ 21520p -0.05 21730p -0.05 21770p -0.45 21980p -0.45 22020p -0.05 22230p -0.05
+ 22270p -0.45 22480p -0.45 22520p -0.05 22730p -0.05 22770p -0.45 22980p -0.45
+ 23020p -0.05 23230p -0.05 23270p -0.45 23480p -0.45 23520p -0.05 23730p -0.05
+ 23770p -0.45 23980p -0.45 24020p -0.05 24230p -0.05 24270p -0.45 24480p -0.45
+ 24520p -0.05 24730p -0.05 24770p -0.45 24980p -0.45 25020p -0.05 25230p -0.05
+ 25270p -0.45 25480p -0.45 25520p -0.05 25730p -0.05 25770p -0.45 25980p -0.45
+ 26020p -0.05 26230p -0.05 26270p -0.45 26480p -0.45 26520p -0.05 26730p -0.05
+ 26770p -0.45 26980p -0.45 27020p -0.05 27230p -0.05 27270p -0.45 27480p -0.45
+ 27520p -0.05 27730p -0.05 27770p -0.45 27980p -0.45 28020p -0.05 28230p -0.05
+ 28270p -0.45 )
vscn scn vcc pwl(
+ 0p -0.05 1480p -0.05 1520p -0.45 1730p -0.45 1770p -0.05 1980p -0.05
+ 2020p -0.45 2230p -0.45 2270p -0.05 2480p -0.05 2520p -0.45 2730p -0.45
+ 2770p -0.05 2980p -0.05 3020p -0.45 3230p -0.45 3270p -0.05 3480p -0.05
+ 3520p -0.45 3730p -0.45 3770p -0.05 3980p -0.05 4020p -0.45 4230p -0.45
+ 4270p -0.05 4480p -0.05 4520p -0.45 4730p -0.45 4770p -0.05 4980p -0.05
+ 5020p -0.45 5230p -0.45 5270p -0.05 5480p -0.05 5520p -0.45 5730p -0.45
+ 5770p -0.05 5980p -0.05 6020p -0.45 6230p -0.45 6270p -0.05 6480p -0.05
+ 6520p -0.45 6730p -0.45 6770p -0.05 6980p -0.05 7020p -0.45 7230p -0.45
+ 7270p -0.05 7480p -0.05 7520p -0.45 7730p -0.45 7770p -0.05 7980p -0.05
+ 8020p -0.45 8230p -0.45 8270p -0.05 8480p -0.05 8520p -0.45 8730p -0.45
+ 8770p -0.05 8980p -0.05 9020p -0.45 9230p -0.45 9270p -0.05 9480p -0.05
+ 9520p -0.45 9730p -0.45 9770p -0.05 9980p -0.05 10020p -0.45 10230p -0.45
+ 10270p -0.05 10480p -0.05 10520p -0.45 10730p -0.45 10770p -0.05 10980p -0.05
+ 11020p -0.45 11230p -0.45 11270p -0.05 11480p -0.05 11520p -0.45 11730p -0.45
+ 11770p -0.05 11980p -0.05 12020p -0.45 12230p -0.45 12270p -0.05 12480p -0.05
+ 12520p -0.45 12730p -0.45 12770p -0.05 12980p -0.05 13020p -0.45 13230p -0.45
+ 13270p -0.05 13480p -0.05 13520p -0.45 13730p -0.45 13770p -0.05 13980p -0.05
+ 14020p -0.45 14230p -0.45 14270p -0.05 14480p -0.05 14520p -0.45 14730p -0.45
+ 14770p -0.05 14980p -0.05 15020p -0.45 15230p -0.45 15270p -0.05 15480p -0.05
+ 15520p -0.45 15730p -0.45 15770p -0.05 15980p -0.05 16020p -0.45 16230p -0.45
+ 16270p -0.05 16480p -0.05 16520p -0.45 16730p -0.45 16770p -0.05 16980p -0.05
+ 17020p -0.45 17230p -0.45 17270p -0.05 17480p -0.05 17520p -0.45 17730p -0.45
+ 17770p -0.05 17980p -0.05 18020p -0.45 18230p -0.45 18270p -0.05 18480p -0.05
+ 18520p -0.45 18730p -0.45 18770p -0.05 18980p -0.05 19020p -0.45 19230p -0.45
+ 19270p -0.05 19480p -0.05 19520p -0.45 19730p -0.45 19770p -0.05 19980p -0.05
+ 20020p -0.45 20230p -0.45 20270p -0.05 20480p -0.05 20520p -0.45 20730p -0.45
+ 20770p -0.05 20980p -0.05 21020p -0.45 21230p -0.45 21270p -0.05 21480p -0.05
+ 21520p -0.45 21730p -0.45 21770p -0.05 21980p -0.05 22020p -0.45 22230p -0.45
+ 22270p -0.05 22480p -0.05 22520p -0.45 22730p -0.45 22770p -0.05 22980p -0.05
+ 23020p -0.45 23230p -0.45 23270p -0.05 23480p -0.05 23520p -0.45 23730p -0.45
+ 23770p -0.05 23980p -0.05 24020p -0.45 24230p -0.45 24270p -0.05 24480p -0.05
+ 24520p -0.45 24730p -0.45 24770p -0.05 24980p -0.05 25020p -0.45 25230p -0.45
+ 25270p -0.05 25480p -0.05 25520p -0.45 25730p -0.45 25770p -0.05 25980p -0.05
+ 26020p -0.45 26230p -0.45 26270p -0.05 26480p -0.05 26520p -0.45 26730p -0.45
+ 26770p -0.05 26980p -0.05 27020p -0.45 27230p -0.45 27270p -0.05 27480p -0.05
+ 27520p -0.45 27730p -0.45 27770p -0.05 27980p -0.05 28020p -0.45 28230p -0.45
+ 28270p -0.05 )
rsap sap iap 50
rsan san ian 50
rsbp sbp ibp 50
rsbn sbn ibn 50
rscp scp icp 50
rscn scn icn 50

* LEVEL-A DRIVERS AND CONVERTERS
xda iap ian lap lan vbn vcc 0 cmlsrc
xdb ibp ibn lbp lbn vbn vcc 0 cmlsrc
xdc icp icn lcp lcn vbn vcc 0 cmlsrc
xca lap lan da vbn vcc vdd 0 c2c
xcb lbp lbn db vbn vcc vdd 0 c2c
xcc lcp lcn ck vbn vcc vdd 0 c2c
xwa da 0 cparasitic c=40f                 ; 200 um
xwb db 0 cparasitic c=40f
xwc ck 0 cparasitic c=40f

* DIVIDER AND SPINES
xdiv ck ld clk250 ckd vdd 0 div8
xwk ckd 0 cparasitic c=264f               ; 1 mm clock spine and 16 more 1:8 clock pins
xwl ld 0 cparasitic c=264f                ; 1 mm strobe spine and 16 more 1:8 strobe pins
xwr clk250 0 cparasitic c=30f             ; word clock into the logic, estimate

* 1:8S
xsa da ckd ld qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vdd 0 des8
xsb db ckd ld qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 des8
xqa0 qa0 0 cparasitic c=15f               ; 50 um and one flip-flop of the logic, estimate
xqa1 qa1 0 cparasitic c=15f
xqa2 qa2 0 cparasitic c=15f
xqa3 qa3 0 cparasitic c=15f
xqa4 qa4 0 cparasitic c=15f
xqa5 qa5 0 cparasitic c=15f
xqa6 qa6 0 cparasitic c=15f
xqa7 qa7 0 cparasitic c=15f
xqb0 qb0 0 cparasitic c=15f
xqb1 qb1 0 cparasitic c=15f
xqb2 qb2 0 cparasitic c=15f
xqb3 qb3 0 cparasitic c=15f
xqb4 qb4 0 cparasitic c=15f
xqb5 qb5 0 cparasitic c=15f
xqb6 qb6 0 cparasitic c=15f
xqb7 qb7 0 cparasitic c=15f

* DIVIDER START STATE
* Count cstart; the divider counts down. Count c is ring state k = 2 - c (mod 8) of 0000,
* 1000, 1100, 1110, 1111, 0111, 0011, 0001 (q1 to q4), in which stage i is high when
* k - i (mod 8) is below 4. The clock is low at the start, so each stage holds its state
* on qb, its first stage already holds the next state on x, and y is precharged.
.param cstart=0
.param kc={18-cstart}
.param sj1={1-floor((kc-1-8*floor((kc-1)/8))/4)}
.param sj2={1-floor((kc-2-8*floor((kc-2)/8))/4)}
.param sj3={1-floor((kc-3-8*floor((kc-3)/8))/4)}
.param sj4={1-floor((kc-4-8*floor((kc-4)/8))/4)}
.ic v(xdiv.qb1)={vdd*(1-sj1)} v(xdiv.xt1.x)={vdd*sj4} v(xdiv.xt1.y)={vdd}
.ic v(xdiv.qb2)={vdd*(1-sj2)} v(xdiv.xt2.x)={vdd*(1-sj1)} v(xdiv.xt2.y)={vdd}
.ic v(xdiv.qb3)={vdd*(1-sj3)} v(xdiv.xt3.x)={vdd*(1-sj2)} v(xdiv.xt3.y)={vdd}
.ic v(xdiv.qb4)={vdd*(1-sj4)} v(xdiv.xt4.x)={vdd*(1-sj3)} v(xdiv.xt4.y)={vdd}

.option method=gear
.save v(vdd) v(clk250) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)

.control
set num_threads=1
compose bitsa values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
compose bitsb values 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0
let nerr = 0
let nchk = 0
let dmin = 1
let dmax = 0
let nstates = 0

* RUNS
* The load after clock edge m holds bits m-7 .. m on q0 .. q7. For start count c the
* strobe follows edge m = c + 1 (mod 8); words are checked from m >= 8,
* and delays are taken from the second word on, when the word before is known too.
foreach cs 7 0 1 2
  alterparam cstart=$cs
  reset
  tran 20p 27n
  let vh = 0.5*mean(v(vdd))
  let c = $cs
  let m = 8 + (c + 1) - 8*floor((c + 1)/8)
  let w = 0
  while w < 5
    let tl = 1.5e-9 + m*500e-12 + 250e-12
    let tfl = -1
    meas tran tfl when v(clk250)=$&vh fall=1 td=$&tl
    if tfl lt -0.5
      let nerr = nerr + 16
      let tfl = tl
    end
    let tcap = -1
    meas tran tcap when v(clk250)=$&vh rise=1 td=$&tfl
    if tcap lt -0.5
      let nerr = nerr + 16
    end
    let i = 0
    foreach qn qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7
      let k = m - 7 + i + 8
      let want = bitsa[k]
      let prev = bitsa[k - 8]
      let qv = -1
      meas tran qv find v($qn) at=$&tcap
      if qv lt -0.5
        let nerr = nerr + 1
      else
        let got = qv gt vh
        let nerr = nerr + abs(got - want)
      end
      if (abs(want - prev) gt 0.5) and (w gt 0)
        let tq = -1
        meas tran tq when v($qn)=$&vh cross=1 td=$&tfl
        if (tq lt -0.5) or (tq gt tcap)
          let nerr = nerr + 1
        else
          let dq = tq - tfl
          if dq lt dmin
            let dmin = dq
          end
          if dq gt dmax
            let dmax = dq
          end
        end
      end
      let nchk = nchk + 1
      let i = i + 1
    end
    let i = 0
    foreach qn qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
      let k = m - 7 + i + 8
      let want = bitsb[k]
      let prev = bitsb[k - 8]
      let qv = -1
      meas tran qv find v($qn) at=$&tcap
      if qv lt -0.5
        let nerr = nerr + 1
      else
        let got = qv gt vh
        let nerr = nerr + abs(got - want)
      end
      if (abs(want - prev) gt 0.5) and (w gt 0)
        let tq = -1
        meas tran tq when v($qn)=$&vh cross=1 td=$&tfl
        if (tq lt -0.5) or (tq gt tcap)
          let nerr = nerr + 1
        else
          let dq = tq - tfl
          if dq lt dmin
            let dmin = dq
          end
          if dq gt dmax
            let dmax = dq
          end
        end
      end
      let nchk = nchk + 1
      let i = i + 1
    end
    let m = m + 8
    let w = w + 1
  end
  let nstates = nstates + 1
end

* FIGURES
let dminns = dmin*1e9
let dmaxns = dmax*1e9
echo "bit_errors = $&nerr"
echo "bits_checked = $&nchk"
echo "start_states = $&nstates"
echo "out_delay_min_ns = $&dminns"
echo "out_delay_max_ns = $&dmaxns"
.endc
.end
