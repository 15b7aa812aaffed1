* slicer: thresholds, clock-to-Q, swing, sensitivity, headroom and supply current
.nodeset v(iref)=1.7 v(vbn)=0.93
* dacbias at its tt operating point; without these the first operating point failed at tt
.nodeset v(vbdac)=0.92 v(vbcas)=1.53 v(xdb.fgate)=1.75 v(xdb.uref)=0.92 v(xdb.sd)=0.59
.nodeset v(xdb.cref)=1.56 v(xdb.cs)=0.51 v(xdb.tbias)=1.0 v(xdb.ptail)=0.57 v(xdb.xd)=0.49
.nodeset v(xdb.pg)={vcc-1.19} v(xdb.pgb)={vcc-1.12}
.nodeset v(ckp)={vcc-1.16} v(ckn)={vcc-0.88} v(cdp)={vcc-1.13} v(cdn)={vcc-0.85}

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
iref vcc iref 100u
xb iref vbn ibdac ibpi vcc 0 bias
rpi vcc ibpi 2k
xdb ibdac vbdac vbcas vcc 0 dacbias
vccs vcc vccs 0

* CLOCK
* Ideal 8 GHz source at the limiter output's level A (0.3 V swing, 20 ps edges, 300 ohm), as in
* the clock bench, into the lane's clock buffer
.param tck=125p tedge=20p
vcka cka 0 pulse({vcc-0.3} {vcc} 0 {tedge} {tedge} {tck/2-tedge} {tck})
vckb ckb 0 pulse({vcc} {vcc-0.3} 0 {tedge} {tedge} {tck/2-tedge} {tck})
rcka cka pip 300
rckb ckb pin 300
xk pip pin ckp ckn cdp cdn vbn vcc 0 clkbuf

* FIRST DIVIDER
* on cdp and cdn as in the lane; its outputs carry 20 fF each for dmx1, div4 and wire, estimate
xdiv cdp cdn i4p i4n q4p q4n i4ap i4an vbn vcc 0 cmldiv units=6 ifollow=6 qfollow=6
xci4p i4p 0 cparasitic c=20f
xci4n i4n 0 cparasitic c=20f
xcq4p q4p 0 cparasitic c=20f
xcq4n q4n 0 cparasitic c=20f

* INPUT
* 50 ohm differential source at the CTLE1 output level into the real CTLE2 at
* eq = 6 (DC gain 0.79); vdc sets the level, vtog toggles it every clock from
* 100 mV down to 0.5 mV at the slicer, vramp sweeps it for the threshold runs
vdc vd x1 0 ac 1
vtog x1 x2 pwl(
+ 0p 0 82.5p 0 97.5p 0.127 207.5p 0.127 222.5p -0.127 332.5p -0.127
+ 347.5p 0.127 457.5p 0.127 472.5p -0.127 582.5p -0.127 597.5p 0.127 707.5p 0.127
+ 722.5p -0.127 832.5p -0.127 847.5p 0.0255 957.5p 0.0255 972.5p -0.0255 1082.5p -0.0255
+ 1097.5p 0.0255 1207.5p 0.0255 1222.5p -0.0255 1332.5p -0.0255 1347.5p 0.0127
+ 1457.5p 0.0127 1472.5p -0.0127 1582.5p -0.0127 1597.5p 0.0127 1707.5p 0.0127
+ 1722.5p -0.0127 1832.5p -0.0127 1847.5p 0.0064 1957.5p 0.0064 1972.5p -0.0064
+ 2082.5p -0.0064 2097.5p 0.0064 2207.5p 0.0064 2222.5p -0.0064 2332.5p -0.0064
+ 2347.5p 0.00255 2457.5p 0.00255 2472.5p -0.00255 2582.5p -0.00255 2597.5p 0.00255
+ 2707.5p 0.00255 2722.5p -0.00255 2832.5p -0.00255 2847.5p 0.00127 2957.5p 0.00127
+ 2972.5p -0.00127 3082.5p -0.00127 3097.5p 0.00127 3207.5p 0.00127 3222.5p -0.00127
+ 3332.5p -0.00127 3347.5p 0.00064 3457.5p 0.00064 3472.5p -0.00064 3582.5p -0.00064
+ 3597.5p 0.00064 3707.5p 0.00064 3722.5p -0.00064 )
vramp x2 0 0
vcmi cmi 0 {vcc-0.55}
esp srcp cmi vd 0 0.5
esn srcn cmi vd 0 -0.5
rsp srcp ibp 50
rsn srcn ibn 50
xctle ibp ibn ctp ctn obp obn 0 vdd vdd vbn vcc vdd 0 ctle2
* bank B: four preamplifiers at 5 fF and 100 um of wire
xcobp obp 0 cparasitic c=35f
xcobn obn 0 cparasitic c=35f
* bank A: the other three preamplifiers and 100 um of wire
xcinp ctp 0 cparasitic c=30f
xcinn ctn 0 cparasitic c=30f
* visp and visn sense the input current and shift the slicer input common mode
* in the headroom runs
visp ctp inp 0 ac 0
visn ctn inn 0 ac 0

* CODES
vdd vdd 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vts ts 0 0
vo0 o0 0 0
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 0
vo5 o5 0 0
vos os 0 0

* SLICER
xs inp inn ckp ckn qp qn t0 t1 t2 t3 t4 t5 t6 ts o0 o1 o2 o3 o4 o5 os vbn vbdac vbcas vccs 0 slicer

* OTHER SLICERS
* Clock pairs of the other seven slicers, a master pair (0.8 mA) and a slave pair (1 mA) each.
* With seven real slicers on the bench the operating point at vdc = 0.1 V failed at tt
* (doc/failures/slicer-clock-load.rst).
.subckt clockpair cp cn vbn vcc vss units=8
XQa ca cp e vss npn13G2 Nx=1 selft=0
XQb cb cn e vss npn13G2 Nx=1 selft=0
XQt e vbn et vss npn13G2 Nx={units} selft=0
XRt et vss vss rppd w=1u l=5.3u m={units}
XRa cm ca vss rppd w=1u l=0.7u                  ; about 220 ohm: collector drop of a latch pair, estimate
XRb cm cb vss rppd w=1u l=0.7u
XRc vcc cm vss rppd w=1u l=2u                    ; about 560 ohm: the common load above, estimate
.ends clockpair
xma1 ckn ckp vbn vcc 0 clockpair units=8
xsa1 ckp ckn vbn vcc 0 clockpair units=10
xma2 ckn ckp vbn vcc 0 clockpair units=8
xsa2 ckp ckn vbn vcc 0 clockpair units=10
xma3 ckn ckp vbn vcc 0 clockpair units=8
xsa3 ckp ckn vbn vcc 0 clockpair units=10
xmb1 ckp ckn vbn vcc 0 clockpair units=8
xsb1 ckn ckp vbn vcc 0 clockpair units=10
xmb2 ckp ckn vbn vcc 0 clockpair units=8
xsb2 ckn ckp vbn vcc 0 clockpair units=10
xmb3 ckp ckn vbn vcc 0 clockpair units=8
xsb3 ckn ckp vbn vcc 0 clockpair units=10
xmb4 ckp ckn vbn vcc 0 clockpair units=8
xsb4 ckn ckp vbn vcc 0 clockpair units=10

* START-UP
* vcc tells the control section the corner. An .options line inside .if applies at
* every corner, so the choice is made there.
.csparam vccdeck = {vcc}

* OUTPUT LOAD
* Gray decoder input and one CML flip-flop input; the slicer cell holds the 100 um of wire
xql1 l1n qp el1 0 npn13G2 Nx=1 selft=0
xql2 l1p qn el1 0 npn13G2 Nx=1 selft=0
xql3 l2n qp el2 0 npn13G2 Nx=1 selft=0
xql4 l2p qn el2 0 npn13G2 Nx=1 selft=0
xql5 l3n qp el3 0 npn13G2 Nx=1 selft=0
xql6 l3p qn el3 0 npn13G2 Nx=1 selft=0
xql1t el1 vbn el1e 0 npn13G2 Nx=5 selft=0
xrl1t el1e 0 0 rppd w=1u l=5.3u m=5
xql2t el2 vbn el2e 0 npn13G2 Nx=5 selft=0
xrl2t el2e 0 0 rppd w=1u l=5.3u m=5
xql3t el3 vbn el3e 0 npn13G2 Nx=5 selft=0
xrl3t el3e 0 0 rppd w=1u l=5.3u m=5
xrl1p vcc l1p 0 rppd w=1u l=2u
xrl1n vcc l1n 0 rppd w=1u l=2u
xrl2p vcc l2p 0 rppd w=1u l=2u
xrl2n vcc l2n 0 rppd w=1u l=2u
xrl3p vcc l3p 0 rppd w=1u l=2u
xrl3n vcc l3n 0 rppd w=1u l=2u

.control
set num_threads=1
option noinit

* Every operating point goes straight to gmin stepping except at ff_cold. A plain Newton
* start ran into NaN in the self-heating of the bias HBTs at the other corners, and at
* ff_cold gmin stepping from zero ran into it instead.
if vccdeck < 2.6
  option noopiter
end

* RESULTS
setplot const
let vddv = 0
let gin = 0
let cin = 0
let tcq = 0
let tcqmax = 0
let swing = 0
let ckswing = 0
let ckedge = 0
let ivcc0 = 0
let ivccfs = 0
let ivdd = 0
let minin = 0
let wrong = 0
let codes = vector(7)
let codes[0] = 127
let codes[1] = -127
let codes[2] = 0
let codes[3] = 25
let codes[4] = -25
let codes[5] = 50
let codes[6] = -50
let th = vector(7) * 0
let hyst = vector(7) * 0
let mvlsb = 0
let trim = 0
let cmo = 0
let summax = 0
let k = 0
let rest = 0
let bv = 0
let code = 0
let d1 = 0
let vd0 = 0
let vstart = vector(2) * 0
let lo = 0
let hi = 0
let tail = vector(3) * 0
let vcemax = 0
let vbcmax = 0

* OPERATING POINT AND CTLE2 GAIN
op
let const.vddv = v(vdd)
let const.d1 = v(inp) - v(inn)
let const.cmo = (v(inp) + v(inn)) / 2 - v(vcc)
alter vdc dc = 0.1
op
let const.gin = (v(inp) - v(inn) - d1) / 0.1
alter vdc dc = 0

* INPUT CAPACITANCE
* one side under differential drive at 8 GHz
ac lin 1 8e9 8e9
let yin = i(visp) / v(inp)
let const.cin = imag(yin) / (2 * pi * 8e9)

* TOGGLE RUN
* code 0; decision k samples level k-1 of vtog; groups of 100 mV (k = 3..7),
* then 20, 10, 5, 2, 1 and 0.5 mV, four decisions each; a group's input is the
* mean magnitude at its decisions
tran 0.5p 3.9n
let ck = v(ckp) - v(ckn)
let q = v(qp) - v(qn)
let vin = v(inp) - v(inn)
meas tran ckhi max v(ckp) from=1n to=2n
meas tran cklo min v(ckp) from=1n to=2n
let v20 = cklo + 0.2 * (ckhi - cklo)
let v80 = cklo + 0.8 * (ckhi - cklo)
meas tran tedge trig v(ckp) val=$&v20 rise=5 targ v(ckp) val=$&v80 rise=5
let const.ckswing = ckhi - cklo
let const.ckedge = tedge
meas tran qhi max v(qp) from=0.2n to=0.9n
meas tran qlo min v(qp) from=0.2n to=0.9n
let const.swing = qhi - qlo
let const.summax = vecmax(v(xs.xth.sum))
meas tran iavg avg i(vccs) from=0.25n to=0.875n
let const.ivcc0 = iavg

let worst = vector(8) * 0
let amp = vector(8) * 0
let bad = vector(8) * 0
let kk = 2
let tsum = 0
while kk le 31
  let grp = floor((kk - 8) / 4) + 1
  if kk lt 8
    let grp = 0
  end
  if kk lt 3
    let grp = 7
  end
  meas tran te when ck=0 rise=$&kk
  let t35 = te + 35p
  let t110 = te + 110p
  meas tran vs find vin at=$&te
  meas tran q35 find q at=$&t35
  meas tran qend find q at=$&t110
  if q35 * vs le 0
    let bad[grp] = bad[grp] + 1
  end
  if qend * vs le 0
    let bad[grp] = bad[grp] + 1
  end
  let amp[grp] = amp[grp] + abs(vs) / (4 + (grp eq 0))
  if grp eq 0
    meas tran tq when q=0 cross=1 from=$&te to=$&t110
    let dt = tq - te
    let tsum = tsum + dt
    if dt gt worst[0]
      let worst[0] = dt
    end
  end
  let kk = kk + 1
end
let const.tcq = tsum / 5
let const.tcqmax = worst[0]
let g = 0
let ok = 1
while g lt 7
  if bad[g] gt 0
    let ok = 0
  end
  if ok gt 0
    let const.minin = amp[g]
  end
  let g = g + 1
end
let const.wrong = bad[0]
alter vtog pwl = [ 0 0 1n 0 ]
destroy all

* THRESHOLDS
* Each threshold is the mean of the input at the decisions where the output
* flips on a slow ramp up and down, +-2.5 mV over 16 decisions each way. Codes
* +-127 come first with a coarse ramp of +-15% to find the DAC gain, which
* centres the ramps of the other codes. Their own fine ramp spans +-5 mV,
* because CTLE2 is no longer linear at +-270 mV and the centre taken from its
* small-signal gain can be 2 mV off.
let const.k = 0
let const.mvlsb = 0.002
while k lt 7
  let const.code = codes[k]
  let const.rest = abs(code)
  let const.bv = (code gt 0) * vddv
  alter vts dc = $&bv
  foreach pin vt0 vt1 vt2 vt3 vt4 vt5 vt6
    let const.bv = (rest - 2 * floor(rest / 2)) * vddv
    let const.rest = floor(rest / 2)
    alter $pin dc = $&bv
  end
  let const.vd0 = (code * mvlsb - d1) / gin
  if k lt 2
    let const.lo = -(0.15 * abs(code) * mvlsb + 0.003) / gin
    let const.hi = -lo
    alter vdc dc = $&vd0
    alter vramp pwl = [ 0 $&lo 0.25n $&lo 3.25n $&hi ]
    tran 0.5p 3.3n
    let q = v(qp) - v(qn)
    let vin = v(inp) - v(inn)
    meas tran tc when q=0 rise=1 from=0.25n
    let t1 = tc - tcq
    meas tran vc find vin at=$&t1
    let const.vd0 = (vc - d1) / gin - (hi - lo) / 48
    destroy all
  end
  alter vdc dc = $&vd0
  if k lt 2
    let const.vstart[k] = vd0
  end
  let const.lo = -0.0025 / gin * (1 + (k lt 2))
  let const.hi = -lo
  alter vramp pwl = [ 0 $&lo 0.25n $&lo 2.25n $&hi 4.25n $&lo ]
  tran 0.5p 4.3n
  let q = v(qp) - v(qn)
  let vin = v(inp) - v(inn)
  meas tran tup when q=0 rise=1 from=0.25n to=2.4n
  meas tran tdn when q=0 fall=1 from=2.25n to=4.3n
  let t1 = tup - tcq
  let t2 = tdn - tcq
  meas tran vu find vin at=$&t1
  meas tran vw find vin at=$&t2
  let const.th[k] = (vu + vw) / 2
  let const.hyst[k] = vu - vw
  if k eq 0
    meas tran iavg avg i(vccs) from=0.25n to=4.25n
    let const.ivccfs = iavg
    let const.ivdd = -(i(vt0)[0] + i(vt1)[0] + i(vt2)[0] + i(vt3)[0] + i(vt4)[0] + i(vt5)[0] + i(vt6)[0] + i(vts)[0])
  end
  destroy all
  if k eq 1
    let const.mvlsb = (th[0] - th[1]) / 254
  end
  let const.k = k + 1
end
setplot const

* TRIM
* code 0 with the trim at +63, ramp centred on 63 trim steps of a quarter LSB
foreach pin vt0 vt1 vt2 vt3 vt4 vt5 vt6 vts
  alter $pin dc = 0
end
foreach pin vo0 vo1 vo2 vo3 vo4 vo5 vos
  alter $pin dc = $&vddv
end
let const.vd0 = (63 * mvlsb / 4 - d1) / gin
alter vdc dc = $&vd0
alter vramp pwl = [ 0 $&lo 0.25n $&lo 2.25n $&hi 4.25n $&lo ]
tran 0.5p 4.3n
let q = v(qp) - v(qn)
let vin = v(inp) - v(inn)
meas tran tup when q=0 rise=1 from=0.25n to=2.4n
meas tran tdn when q=0 fall=1 from=2.25n to=4.3n
let t1 = tup - tcq
let t2 = tdn - tcq
meas tran vu find vin at=$&t1
meas tran vw find vin at=$&t2
let const.trim = (vu + vw) / 2 - th[2]
destroy all
foreach pin vo0 vo1 vo2 vo3 vo4 vo5 vos
  alter $pin dc = 0
end
setplot const

* HEADROOM
* input CM moved down to vcc - 0.5 V and code +127 for the tails, up to
* vcc - 0.25 V and code -127 for the largest Vce and forward Vbc, with a
* 250 mV square wave at 4 GHz at the slicer. Each run starts from the operating
* point of its code's threshold run (input on the threshold, CM at the bench's
* own level) and moves input and CM in the first 0.1 ns, because operating
* points with the input 250 mV off the threshold or the CM moved failed at tt
* and ss_hot.
alter vramp pwl = [ 0 0 0.3n 0 0.315n -0.32 0.45n -0.32 0.465n 0.32 0.7n 0.32 0.715n -0.32 0.95n -0.32 0.965n 0.32 1.2n 0.32 1.215n -0.32 ]
let const.bv = cmo + 0.5
alter visp pwl = [ 0 0 0.1n $&bv ]
alter visn pwl = [ 0 0 0.1n $&bv ]
let const.bv = vstart[0]
alter vdc dc = $&bv
alter vdc pwl = [ 0 $&bv 0.1n 0 ]
foreach pin vt0 vt1 vt2 vt3 vt4 vt5 vt6 vts
  alter $pin dc = $&vddv
end
tran 0.5p 1.4n
let vpre = v(xs.mid) - v(xs.etp)
let vmaster = v(xs.tm) - v(xs.etm)
let vslave = v(xs.ts) - v(xs.ets)
meas tran tailpre min vpre from=0.2n to=1.4n
meas tran tailmaster min vmaster from=0.2n to=1.4n
meas tran tailslave min vslave from=0.2n to=1.4n
let const.tail[0] = tailpre
let const.tail[1] = tailmaster
let const.tail[2] = tailslave
destroy all
alter vts dc = 0
let const.bv = cmo + 0.25
alter visp pwl = [ 0 0 0.1n $&bv ]
alter visn pwl = [ 0 0 0.1n $&bv ]
let const.bv = vstart[1]
alter vdc dc = $&bv
alter vdc pwl = [ 0 $&bv 0.1n 0 ]
tran 0.5p 1.4n 0.2n
let vce = vector(17)
let vce[0] = vecmax(v(xs.pan) - v(xs.ep))
let vce[1] = vecmax(v(xs.pap) - v(xs.en))
let vce[2] = vecmax(v(xs.mid) - v(xs.etp))
let vce[3] = vecmax(v(xs.mn) - v(xs.cm1))
let vce[4] = vecmax(v(xs.mp) - v(xs.cm1))
let vce[5] = vecmax(v(xs.mn) - v(xs.cm2))
let vce[6] = vecmax(v(xs.mp) - v(xs.cm2))
let vce[7] = vecmax(v(xs.cm1) - v(xs.tm))
let vce[8] = vecmax(v(xs.cm2) - v(xs.tm))
let vce[9] = vecmax(v(xs.tm) - v(xs.etm))
let vce[10] = vecmax(v(qn) - v(xs.cs1))
let vce[11] = vecmax(v(qp) - v(xs.cs1))
let vce[12] = vecmax(v(qn) - v(xs.cs2))
let vce[13] = vecmax(v(qp) - v(xs.cs2))
let vce[14] = vecmax(v(xs.cs1) - v(xs.ts))
let vce[15] = vecmax(v(xs.cs2) - v(xs.ts))
let vce[16] = vecmax(v(xs.ts) - v(xs.ets))
let vbc = vector(12)
let vbc[0] = vecmax(v(inp) - v(xs.pan))
let vbc[1] = vecmax(v(inn) - v(xs.pap))
let vbc[2] = vecmax(v(xs.pap) - v(xs.mn))
let vbc[3] = vecmax(v(xs.pan) - v(xs.mp))
let vbc[4] = vecmax(v(xs.mp) - v(xs.mn))
let vbc[5] = vecmax(v(xs.mn) - v(xs.mp))
let vbc[6] = vecmax(v(ckn) - v(xs.cm1))
let vbc[7] = vecmax(v(ckp) - v(xs.cm2))
let vbc[8] = vecmax(v(xs.mp) - v(qn))
let vbc[9] = vecmax(v(xs.mn) - v(qp))
let vbc[10] = vecmax(v(ckp) - v(xs.cs1))
let vbc[11] = vecmax(v(ckn) - v(xs.cs2))
let const.vcemax = vecmax(vce)
let const.vbcmax = vecmax(vbc)
setplot const

* FIGURES
let x = cmo
echo "input_cm_v = $&x"
let x = cin * 1e15
echo "cin_ff = $&x"
let x = ckswing
echo "clock_swing_v = $&x"
let x = ckedge * 1e12
echo "clock_edge_20_80_ps = $&x"
let x = tcq * 1e12
echo "clock_to_q_ps = $&x"
let x = tcqmax * 1e12
echo "clock_to_q_max_ps = $&x"
let x = swing
echo "output_swing_v = $&x"
let x = minin * 1e3
echo "min_input_mv = $&x"
let x = th[2] * 1e3
echo "th_0_mv = $&x"
let x = (th[3] - 0.05) * 1e3
echo "th_p50_err_mv = $&x"
let x = (th[4] + 0.05) * 1e3
echo "th_m50_err_mv = $&x"
let x = (th[5] - 0.1) * 1e3
echo "th_p100_err_mv = $&x"
let x = (th[6] + 0.1) * 1e3
echo "th_m100_err_mv = $&x"
let x = th[0] * 1e3
echo "th_p254_mv = $&x"
let x = th[1] * 1e3
echo "th_m254_mv = $&x"
let x = mvlsb * 1e3
echo "gain_mv_per_lsb = $&x"
let inl = th - codes * mvlsb
let x = vecmax(abs(inl)) * 1e3
echo "th_inl_mv = $&x"
let x = trim * 1e3
echo "trim_p63_mv = $&x"
let x = vecmax(abs(hyst)) * 1e3
echo "hysteresis_mv = $&x"
let x = ivcc0 * 1e3
echo "ivcc_code0_ma = $&x"
let x = ivccfs * 1e3
echo "ivcc_fullscale_ma = $&x"
let x = ivdd * 1e6
echo "ivdd_ua = $&x"
let x = tail[0]
echo "preamp_tail_vce_min_v = $&x"
let x = tail[1]
echo "master_tail_vce_min_v = $&x"
let x = tail[2]
echo "slave_tail_vce_min_v = $&x"
let x = vecmin(tail)
echo "tail_vce_min_v = $&x"
let x = vcemax
echo "vce_max_v = $&x"
let x = vbcmax
echo "vbc_forward_max_v = $&x"
let x = summax
echo "dac_node_max_v = $&x"
let x = wrong
echo "wrong_decisions_100mv = $&x"
.endc
.end
