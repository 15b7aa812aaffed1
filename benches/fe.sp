* fe: transient of pad, termination and both CTLE stages with PAM4 from the bench transmitter
* First without a channel at the highest peaking code, for headroom, device voltages and
* linearity; then through a lumped lossy line (a stand-in for the project channel, 7 dB at
* 8 GHz) at code 6, for the level at the slicer input. Levels are taken in the last part of
* holds of six symbols.

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccterm vcc vccterm 0
vccc1 vcc vccc1 0
vccc2 vcc vccc2 0
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
xdacbias ibdac vbdac vbcas vcc 0 dacbias
rpi vcc ibpi 2k

* TRANSMITTER
* 800 mVppd at a matched pad, 15 ps edges, 50 ohm and 200 fF a side
vtxp txsp 0 pwl(0.0p 0 100.0p 0 115.0p -0.4000 575.0p -0.4000 590.0p -0.1333 950.0p -0.1333 965.0p 0.1333
+ 1325.0p 0.1333 1340.0p 0.4000 1700.0p 0.4000 1715.0p -0.4000 2075.0p -0.4000
+ 2090.0p 0.4000 2450.0p 0.4000 2465.0p -0.4000 2512.5p -0.4000 2527.5p 0.4000
+ 2575.0p 0.4000 2590.0p -0.4000 2637.5p -0.4000 2652.5p 0.4000 2700.0p 0.4000
+ 2715.0p -0.1333 2762.5p -0.1333 2777.5p 0.1333 2825.0p 0.1333 2840.0p -0.4000
+ 2887.5p -0.4000 2902.5p 0.4000 2950.0p 0.4000 2965.0p 0.1333 3012.5p 0.1333
+ 3027.5p -0.1333 3075.0p -0.1333 3090.0p 0.1333 3450.0p 0.1333 3465.0p -0.1333
+ 3825.0p -0.1333 3840.0p -0.4000 4200.0p -0.4000 4215.0p 0.4000)
vtxn txsn 0 pwl(0.0p 0 100.0p 0 115.0p 0.4000 575.0p 0.4000 590.0p 0.1333 950.0p 0.1333 965.0p -0.1333
+ 1325.0p -0.1333 1340.0p -0.4000 1700.0p -0.4000 1715.0p 0.4000 2075.0p 0.4000
+ 2090.0p -0.4000 2450.0p -0.4000 2465.0p 0.4000 2512.5p 0.4000 2527.5p -0.4000
+ 2575.0p -0.4000 2590.0p 0.4000 2637.5p 0.4000 2652.5p -0.4000 2700.0p -0.4000
+ 2715.0p 0.1333 2762.5p 0.1333 2777.5p -0.1333 2825.0p -0.1333 2840.0p 0.4000
+ 2887.5p 0.4000 2902.5p -0.4000 2950.0p -0.4000 2965.0p -0.1333 3012.5p -0.1333
+ 3027.5p 0.1333 3075.0p 0.1333 3090.0p -0.1333 3450.0p -0.1333 3465.0p 0.1333
+ 3825.0p 0.1333 3840.0p 0.4000 4200.0p 0.4000 4215.0p -0.4000)
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f

* CHANNEL
* Direct path for the first run, the lossy line for the second; the unused path is opened
* at both ends by 1 Gohm. The 100 nF capacitors are the channel's AC coupling.
rdirp txp acp 1m
rdirn txn acn 1m
rlinp1 txp lip 1g
rlinn1 txn lin 1g
xlinep lip lop 0 lossy_line_stand_in
xlinen lin lon 0 lossy_line_stand_in
rlinp2 lop acp 1g
rlinn2 lon acn 1g
cacp acp rxp 100n
cacn acn rxn 100n

* FRONT END
xpadp rxp vcc 0 pad_esd
xpadn rxn vcc 0 pad_esd
xwp rxp 0 cparasitic c=8f                     ; 50 um from pad to termination and CTLE, estimate
xwn rxn 0 cparasitic c=8f
xterm rxp rxn t0 t1 t2 t3 cal vccterm vdd 0 term
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 0
vcal cal 0 0
xctle1 rxp rxn m1p m1n eq0 eq1 eq2 vbn vccc1 vdd 0 ctle1
xctle2 m1p m1n oap oan obp obn eq0 eq1 eq2 vbn vccc2 vdd 0 ctle2
veq0 eq0 0 {vdd}
veq1 eq1 0 {vdd}
veq2 eq2 0 {vdd}

* SLICER CLOCK
* clkbuf from 50 ohm a side at the interpolator output level, 8 GHz with 20 ps edges. Its
* input crosses at mid-symbol of the pad data, rising at 51.25 ps and every 125 ps after, so
* both banks' slicers switch on the eye centre; the line run moves the clock with the data.
vckc ckc 0 {vcc-0.18}
vckp ckip ckc pulse(-0.15 0.15 41.25p 20p 20p 42.5p 125p)
vckn ckin ckc pulse(0.15 -0.15 41.25p 20p 20p 42.5p 125p)
rckp ckip pip 50
rckn ckin pin 50
xclkbuf pip pin ckp ckn cdp cdn vbn vcc 0 clkbuf

* SLICERS
* thresholds at the lane's tt codes (-38, 0, +38 and +57 steps), no offset trim
xa1 oap oan ckp ckn a1p a1n 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xa2 oap oan ckp ckn a2p a2n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xa3 oap oan ckp ckn a3p a3n 0 vdd vdd 0 0 vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xae oap oan ckp ckn aep aen vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb1 obp obn ckn ckp b1p b1n 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb2 obp obn ckn ckp b2p b2n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xb3 obp obn ckn ckp b3p b3n 0 vdd vdd 0 0 vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xbe obp obn ckn ckp bep ben vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer
xwap oap 0 cparasitic c=22f                   ; 150 um at 0.15 fF/um, estimate
xwan oan 0 cparasitic c=22f
xwbp obp 0 cparasitic c=22f
xwbn obn 0 cparasitic c=22f

* OPERATING POINT GUESS
* At ff_cold, Newton from zero puts a NaN into the self-heating of the bias HBTs with this load,
* and no continuation method recovers. These guesses are the tt operating point of this deck,
* and the slicer DAC chain (emitters, cascodes, DAC sums) is the part that cannot be left out.
* At the other corners they send the first Newton run into gmin stepping for over 30 minutes,
* so they apply at ff_cold only.
.if (vcc > 2.6)
.nodeset v(iref)=1.69 v(vbn)=0.93 v(ibdac)=1.28 v(ibpi)=2.30 v(vbdac)=0.81 v(vbcas)=1.50
.nodeset v(xbias.cref)=1.40 v(xbias.eref)=0.143 v(xbias.cbh)=2.36 v(xbias.edac)=0.143 v(xbias.cpi)=1.45 v(xbias.epi)=0.143
.nodeset v(xdacbias.dsense)=0.81 v(xdacbias.csense)=1.50 v(xdacbias.xr)=0.458 v(xdacbias.tail)=1.18 v(xdacbias.tailbias)=0.068 v(xdacbias.copy)=0.061
.nodeset v(xdacbias.idle)={vcc} v(xdacbias.tailsrc)={vcc} v(xdacbias.pullgate)={vcc}
.nodeset v(rxp)=1.71 v(rxn)=1.71 v(m1p)=1.95 v(m1n)=1.95 v(oap)=2.15 v(oan)=2.15 v(obp)=2.15 v(obn)=2.15
.nodeset v(xa1.ep)=1.35 v(xa1.en)=1.35 v(xa1.mid)=1.30 v(xa1.cp)=0.58 v(xa1.cn)=0.58 v(xa1.xth.sum)=0.57 v(xa1.xof.sum)=0.58
.nodeset v(xa2.ep)=1.35 v(xa2.en)=1.35 v(xa2.mid)=1.30 v(xa2.cp)=0.58 v(xa2.cn)=0.58 v(xa2.xth.sum)=0.57 v(xa2.xof.sum)=0.58
.nodeset v(xa3.ep)=1.35 v(xa3.en)=1.35 v(xa3.mid)=1.30 v(xa3.cp)=0.58 v(xa3.cn)=0.58 v(xa3.xth.sum)=0.57 v(xa3.xof.sum)=0.58
.nodeset v(xae.ep)=1.35 v(xae.en)=1.35 v(xae.mid)=1.30 v(xae.cp)=0.58 v(xae.cn)=0.58 v(xae.xth.sum)=0.57 v(xae.xof.sum)=0.58
.nodeset v(xb1.ep)=1.35 v(xb1.en)=1.35 v(xb1.mid)=1.30 v(xb1.cp)=0.58 v(xb1.cn)=0.58 v(xb1.xth.sum)=0.57 v(xb1.xof.sum)=0.58
.nodeset v(xb2.ep)=1.35 v(xb2.en)=1.35 v(xb2.mid)=1.30 v(xb2.cp)=0.58 v(xb2.cn)=0.58 v(xb2.xth.sum)=0.57 v(xb2.xof.sum)=0.58
.nodeset v(xb3.ep)=1.35 v(xb3.en)=1.35 v(xb3.mid)=1.30 v(xb3.cp)=0.58 v(xb3.cn)=0.58 v(xb3.xth.sum)=0.57 v(xb3.xof.sum)=0.58
.nodeset v(xbe.ep)=1.35 v(xbe.en)=1.35 v(xbe.mid)=1.30 v(xbe.cp)=0.58 v(xbe.cn)=0.58 v(xbe.xth.sum)=0.57 v(xbe.xof.sum)=0.58
.endif

* LOSSY LINE STAND-IN
* 16 sections of 5 ps and 50 ohm; series skin branches and a shunt dielectric branch
.subckt lossy_line_stand_in a b vss
r0 a s0a 0.15
rsa0 s0a s0b 1.6
lsa0 s0a s0b 250p
rsb0 s0b s0c 3.2
lsb0 s0b s0c 50p
l0 s0c n1 250p
c0 n1 vss 85f
rd0 n1 d0 600
cd0 d0 vss 33f
r1 n1 s1a 0.15
rsa1 s1a s1b 1.6
lsa1 s1a s1b 250p
rsb1 s1b s1c 3.2
lsb1 s1b s1c 50p
l1 s1c n2 250p
c1 n2 vss 85f
rd1 n2 d1 600
cd1 d1 vss 33f
r2 n2 s2a 0.15
rsa2 s2a s2b 1.6
lsa2 s2a s2b 250p
rsb2 s2b s2c 3.2
lsb2 s2b s2c 50p
l2 s2c n3 250p
c2 n3 vss 85f
rd2 n3 d2 600
cd2 d2 vss 33f
r3 n3 s3a 0.15
rsa3 s3a s3b 1.6
lsa3 s3a s3b 250p
rsb3 s3b s3c 3.2
lsb3 s3b s3c 50p
l3 s3c n4 250p
c3 n4 vss 85f
rd3 n4 d3 600
cd3 d3 vss 33f
r4 n4 s4a 0.15
rsa4 s4a s4b 1.6
lsa4 s4a s4b 250p
rsb4 s4b s4c 3.2
lsb4 s4b s4c 50p
l4 s4c n5 250p
c4 n5 vss 85f
rd4 n5 d4 600
cd4 d4 vss 33f
r5 n5 s5a 0.15
rsa5 s5a s5b 1.6
lsa5 s5a s5b 250p
rsb5 s5b s5c 3.2
lsb5 s5b s5c 50p
l5 s5c n6 250p
c5 n6 vss 85f
rd5 n6 d5 600
cd5 d5 vss 33f
r6 n6 s6a 0.15
rsa6 s6a s6b 1.6
lsa6 s6a s6b 250p
rsb6 s6b s6c 3.2
lsb6 s6b s6c 50p
l6 s6c n7 250p
c6 n7 vss 85f
rd6 n7 d6 600
cd6 d6 vss 33f
r7 n7 s7a 0.15
rsa7 s7a s7b 1.6
lsa7 s7a s7b 250p
rsb7 s7b s7c 3.2
lsb7 s7b s7c 50p
l7 s7c n8 250p
c7 n8 vss 85f
rd7 n8 d7 600
cd7 d7 vss 33f
r8 n8 s8a 0.15
rsa8 s8a s8b 1.6
lsa8 s8a s8b 250p
rsb8 s8b s8c 3.2
lsb8 s8b s8c 50p
l8 s8c n9 250p
c8 n9 vss 85f
rd8 n9 d8 600
cd8 d8 vss 33f
r9 n9 s9a 0.15
rsa9 s9a s9b 1.6
lsa9 s9a s9b 250p
rsb9 s9b s9c 3.2
lsb9 s9b s9c 50p
l9 s9c n10 250p
c9 n10 vss 85f
rd9 n10 d9 600
cd9 d9 vss 33f
r10 n10 s10a 0.15
rsa10 s10a s10b 1.6
lsa10 s10a s10b 250p
rsb10 s10b s10c 3.2
lsb10 s10b s10c 50p
l10 s10c n11 250p
c10 n11 vss 85f
rd10 n11 d10 600
cd10 d10 vss 33f
r11 n11 s11a 0.15
rsa11 s11a s11b 1.6
lsa11 s11a s11b 250p
rsb11 s11b s11c 3.2
lsb11 s11b s11c 50p
l11 s11c n12 250p
c11 n12 vss 85f
rd11 n12 d11 600
cd11 d11 vss 33f
r12 n12 s12a 0.15
rsa12 s12a s12b 1.6
lsa12 s12a s12b 250p
rsb12 s12b s12c 3.2
lsb12 s12b s12c 50p
l12 s12c n13 250p
c12 n13 vss 85f
rd12 n13 d12 600
cd12 d12 vss 33f
r13 n13 s13a 0.15
rsa13 s13a s13b 1.6
lsa13 s13a s13b 250p
rsb13 s13b s13c 3.2
lsb13 s13b s13c 50p
l13 s13c n14 250p
c13 n14 vss 85f
rd13 n14 d13 600
cd13 d13 vss 33f
r14 n14 s14a 0.15
rsa14 s14a s14b 1.6
lsa14 s14a s14b 250p
rsb14 s14b s14c 3.2
lsb14 s14b s14c 50p
l14 s14c n15 250p
c14 n15 vss 85f
rd14 n15 d14 600
cd14 d14 vss 33f
r15 n15 s15a 0.15
rsa15 s15a s15b 1.6
lsa15 s15a s15b 250p
rsb15 s15b s15c 3.2
lsb15 s15b s15c 50p
l15 s15c b 250p
c15 b vss 85f
rd15 b d15 600
cd15 d15 vss 33f
.ends lossy_line_stand_in

.control
set num_threads=1
save all @d.xpadp.xdup.diodevdd_2kv[id] @d.xpadp.xdup.diodevdd_2kv[capcur] @d.xpadp.xdup.diodevdd_2kv[vd] @d.xpadn.xdup.diodevdd_2kv[id] @d.xpadn.xdup.diodevdd_2kv[capcur] @d.xpadn.xdup.diodevdd_2kv[vd] @d.xpadp.xddn.diodevss_2kv[id] @d.xpadp.xddn.diodevss_2kv[capcur] @d.xpadp.xddn.diodevss_2kv[vd] @d.xpadn.xddn.diodevss_2kv[id] @d.xpadn.xddn.diodevss_2kv[capcur] @d.xpadn.xddn.diodevss_2kv[vd]

* DIRECT, HIGHEST CODE
tran 0.5p 4.65n 0 1p
linearize
let vout = v(oap) - v(oan)
let a_m3_0 = mean(vout*(time ge 450.00p)*(time le 512.50p))/mean((time ge 450.00p)*(time le 512.50p))
let a_m3_1 = mean(vout*(time ge 1950.00p)*(time le 2012.50p))/mean((time ge 1950.00p)*(time le 2012.50p))
let a_m3_2 = mean(vout*(time ge 4075.00p)*(time le 4137.50p))/mean((time ge 4075.00p)*(time le 4137.50p))
let a_m3 = (a_m3_0 + a_m3_1 + a_m3_2)/3
let a_m1_0 = mean(vout*(time ge 825.00p)*(time le 887.50p))/mean((time ge 825.00p)*(time le 887.50p))
let a_m1_1 = mean(vout*(time ge 3700.00p)*(time le 3762.50p))/mean((time ge 3700.00p)*(time le 3762.50p))
let a_m1 = (a_m1_0 + a_m1_1)/2
let a_p1_0 = mean(vout*(time ge 1200.00p)*(time le 1262.50p))/mean((time ge 1200.00p)*(time le 1262.50p))
let a_p1_1 = mean(vout*(time ge 3325.00p)*(time le 3387.50p))/mean((time ge 3325.00p)*(time le 3387.50p))
let a_p1 = (a_p1_0 + a_p1_1)/2
let a_p3_0 = mean(vout*(time ge 1575.00p)*(time le 1637.50p))/mean((time ge 1575.00p)*(time le 1637.50p))
let a_p3_1 = mean(vout*(time ge 2325.00p)*(time le 2387.50p))/mean((time ge 2325.00p)*(time le 2387.50p))
let a_p3_2 = mean(vout*(time ge 4450.00p)*(time le 4512.50p))/mean((time ge 4450.00p)*(time le 4512.50p))
let a_p3 = (a_p3_0 + a_p3_1 + a_p3_2)/3
let vmid = (a_p3 + a_m3)/2
let es1 = (a_m1 - vmid)/(a_m3 - vmid)
let es2 = (a_p1 - vmid)/(a_p3 - vmid)
let rlm_a = min(vecmin(3*es1), vecmin(3*es2))
let rlm_a = min(rlm_a, 2 - 3*es1)
let rlm_a = min(rlm_a, 2 - 3*es2)
let outer_a = (a_p3 - a_m3)/2*1e3

* device voltages, pairs and tails of both stages
let vce1 = max(v(m1n) - v(xctle1.ep), v(m1p) - v(xctle1.en))
let vce2 = max(max(v(oan) - v(xctle2.ep), v(oap) - v(xctle2.en)), max(v(obn) - v(xctle2.ep), v(obp) - v(xctle2.en)))
let vcet1 = min(v(xctle1.ep) - v(xctle1.tp), v(xctle1.en) - v(xctle1.tn))
let vcet2 = min(v(xctle2.ep) - v(xctle2.tp), v(xctle2.en) - v(xctle2.tn))
let vcemax_t1 = max(v(xctle1.ep) - v(xctle1.tp), v(xctle1.en) - v(xctle1.tn))
let vcemax_t2 = max(v(xctle2.ep) - v(xctle2.tp), v(xctle2.en) - v(xctle2.tn))
let vbc1 = max(v(rxp) - v(m1n), v(rxn) - v(m1p))
let vbc2 = max(max(v(m1p) - v(oan), v(m1n) - v(oap)), max(v(m1p) - v(obn), v(m1n) - v(obp)))
let ctle1_tail_vce_min = vecmin(vcet1)
let ctle2_tail_vce_min = vecmin(vcet2)
let ctle1_vce_max = max(vecmax(vce1), vecmax(vcemax_t1))
let ctle2_vce_max = max(vecmax(vce2), vecmax(vcemax_t2))
let ctle1_vbc_max = vecmax(vbc1)
let ctle2_vbc_max = vecmax(vbc2)
* slicer tails: preamplifier, master and slave of all eight
let vce_tp = vecmin(v(xa1.mid) - v(xa1.etp))
let vce_tp = min(vce_tp, vecmin(v(xa2.mid) - v(xa2.etp)))
let vce_tp = min(vce_tp, vecmin(v(xa3.mid) - v(xa3.etp)))
let vce_tp = min(vce_tp, vecmin(v(xae.mid) - v(xae.etp)))
let vce_tp = min(vce_tp, vecmin(v(xb1.mid) - v(xb1.etp)))
let vce_tp = min(vce_tp, vecmin(v(xb2.mid) - v(xb2.etp)))
let vce_tp = min(vce_tp, vecmin(v(xb3.mid) - v(xb3.etp)))
let vce_tp = min(vce_tp, vecmin(v(xbe.mid) - v(xbe.etp)))
let vce_tm = vecmin(v(xa1.tm) - v(xa1.etm))
let vce_tm = min(vce_tm, vecmin(v(xa2.tm) - v(xa2.etm)))
let vce_tm = min(vce_tm, vecmin(v(xa3.tm) - v(xa3.etm)))
let vce_tm = min(vce_tm, vecmin(v(xae.tm) - v(xae.etm)))
let vce_tm = min(vce_tm, vecmin(v(xb1.tm) - v(xb1.etm)))
let vce_tm = min(vce_tm, vecmin(v(xb2.tm) - v(xb2.etm)))
let vce_tm = min(vce_tm, vecmin(v(xb3.tm) - v(xb3.etm)))
let vce_tm = min(vce_tm, vecmin(v(xbe.tm) - v(xbe.etm)))
let vce_ts = vecmin(v(xa1.ts) - v(xa1.ets))
let vce_ts = min(vce_ts, vecmin(v(xa2.ts) - v(xa2.ets)))
let vce_ts = min(vce_ts, vecmin(v(xa3.ts) - v(xa3.ets)))
let vce_ts = min(vce_ts, vecmin(v(xae.ts) - v(xae.ets)))
let vce_ts = min(vce_ts, vecmin(v(xb1.ts) - v(xb1.ets)))
let vce_ts = min(vce_ts, vecmin(v(xb2.ts) - v(xb2.ets)))
let vce_ts = min(vce_ts, vecmin(v(xb3.ts) - v(xb3.ets)))
let vce_ts = min(vce_ts, vecmin(v(xbe.ts) - v(xbe.ets)))
let ckd = v(ckp) - v(ckn)
let late = (time ge 0.5n)*(time le 4.6n)
let ck_swing = (vecmax(ckd*late) - vecmin(ckd*late))/2
let cm = (v(oap) + v(oan))/2
let full = (time ge 0.2n)*(time le 4.6n)
let cm_a = mean(cm*full)/mean(full)
let cm_below_vcc = v(vcc)[0] - cm_a
let ivcc = i(vccterm) + i(vccc1) + i(vccc2)
let ivcc_a = mean(ivcc*full)/mean(full)
let ic1 = mean(i(vccc1)*full)/mean(full)
let ic2 = mean(i(vccc2)*full)/mean(full)
let iterm = mean(i(vccterm)*full)/mean(full)
let ivdd = mean(i(vdd)*full)/mean(full)
* conduction current only: the junction capacitance carries several 100 uA on every edge
let idio = max(max(@d.xpadp.xdup.diodevdd_2kv[id] - @d.xpadp.xdup.diodevdd_2kv[capcur], @d.xpadn.xdup.diodevdd_2kv[id] - @d.xpadn.xdup.diodevdd_2kv[capcur]), max(@d.xpadp.xddn.diodevss_2kv[id] - @d.xpadp.xddn.diodevss_2kv[capcur], @d.xpadn.xddn.diodevss_2kv[id] - @d.xpadn.xddn.diodevss_2kv[capcur]))
let vfd = max(max(@d.xpadp.xdup.diodevdd_2kv[vd], @d.xpadn.xdup.diodevdd_2kv[vd]), max(@d.xpadp.xddn.diodevss_2kv[vd], @d.xpadn.xddn.diodevss_2kv[vd]))
let diode_a = vecmax(idio)
let vf_a = vecmax(vfd)
set vf_a = $&vf_a
let vpad = v(rxp) - v(rxn)
let vpad_pp = vecmax(vpad) - vecmin(vpad)
let ivcc_ma = ivcc_a*1e3
let ic1_ma = ic1*1e3
let ic2_ma = ic2*1e3
let iterm_ma = iterm*1e3
let ivdd_ua = -ivdd*1e6
set rlm_a = $&rlm_a
set outer_a = $&outer_a
set diode_a = $&diode_a
set cm_below_vcc = $&cm_below_vcc
set ctle1_tail_vce_min = $&ctle1_tail_vce_min
set ctle2_tail_vce_min = $&ctle2_tail_vce_min
set ctle1_vbc_max = $&ctle1_vbc_max
set ctle2_vbc_max = $&ctle2_vbc_max
set ctle1_vce_max = $&ctle1_vce_max
set ctle2_vce_max = $&ctle2_vce_max
set ivcc_ma = $&ivcc_ma
set ic1_ma = $&ic1_ma
set ic2_ma = $&ic2_ma
set iterm_ma = $&iterm_ma
set ivdd_ua = $&ivdd_ua
set vpad_pp = $&vpad_pp
set vce_tp = $&vce_tp
set vce_tm = $&vce_tm
set vce_ts = $&vce_ts
set ck_swing = $&ck_swing

* LOSSY LINE, CODE 6
alter rdirp = 1g
alter rdirn = 1g
alter rlinp1 = 1m
alter rlinn1 = 1m
alter rlinp2 = 1m
alter rlinn2 = 1m
alter veq0 dc = 0
alter @vckp[pulse] = [ -0.15 0.15 10p 20p 20p 42.5p 125p ]
alter @vckn[pulse] = [ 0.15 -0.15 10p 20p 20p 42.5p 125p ]
tran 0.5p 4.65n 0 1p
linearize
let vout = v(oap) - v(oan)
let b_m3_0 = mean(vout*(time ge 543.75p)*(time le 606.25p))/mean((time ge 543.75p)*(time le 606.25p))
let b_m3_1 = mean(vout*(time ge 2043.75p)*(time le 2106.25p))/mean((time ge 2043.75p)*(time le 2106.25p))
let b_m3_2 = mean(vout*(time ge 4168.75p)*(time le 4231.25p))/mean((time ge 4168.75p)*(time le 4231.25p))
let b_m3 = (b_m3_0 + b_m3_1 + b_m3_2)/3
let b_m1_0 = mean(vout*(time ge 918.75p)*(time le 981.25p))/mean((time ge 918.75p)*(time le 981.25p))
let b_m1_1 = mean(vout*(time ge 3793.75p)*(time le 3856.25p))/mean((time ge 3793.75p)*(time le 3856.25p))
let b_m1 = (b_m1_0 + b_m1_1)/2
let b_p1_0 = mean(vout*(time ge 1293.75p)*(time le 1356.25p))/mean((time ge 1293.75p)*(time le 1356.25p))
let b_p1_1 = mean(vout*(time ge 3418.75p)*(time le 3481.25p))/mean((time ge 3418.75p)*(time le 3481.25p))
let b_p1 = (b_p1_0 + b_p1_1)/2
let b_p3_0 = mean(vout*(time ge 1668.75p)*(time le 1731.25p))/mean((time ge 1668.75p)*(time le 1731.25p))
let b_p3_1 = mean(vout*(time ge 2418.75p)*(time le 2481.25p))/mean((time ge 2418.75p)*(time le 2481.25p))
let b_p3_2 = mean(vout*(time ge 4543.75p)*(time le 4606.25p))/mean((time ge 4543.75p)*(time le 4606.25p))
let b_p3 = (b_p3_0 + b_p3_1 + b_p3_2)/3
let vmid = (b_p3 + b_m3)/2
let es1 = (b_m1 - vmid)/(b_m3 - vmid)
let es2 = (b_p1 - vmid)/(b_p3 - vmid)
let rlm_b = min(vecmin(3*es1), vecmin(3*es2))
let rlm_b = min(rlm_b, 2 - 3*es1)
let rlm_b = min(rlm_b, 2 - 3*es2)
let outer_b = (b_p3 - b_m3)/2*1e3
* conduction current only: the junction capacitance carries several 100 uA on every edge
let idio = max(max(@d.xpadp.xdup.diodevdd_2kv[id] - @d.xpadp.xdup.diodevdd_2kv[capcur], @d.xpadn.xdup.diodevdd_2kv[id] - @d.xpadn.xdup.diodevdd_2kv[capcur]), max(@d.xpadp.xddn.diodevss_2kv[id] - @d.xpadp.xddn.diodevss_2kv[capcur], @d.xpadn.xddn.diodevss_2kv[id] - @d.xpadn.xddn.diodevss_2kv[capcur]))
let vfd = max(max(@d.xpadp.xdup.diodevdd_2kv[vd], @d.xpadn.xdup.diodevdd_2kv[vd]), max(@d.xpadp.xddn.diodevss_2kv[vd], @d.xpadn.xddn.diodevss_2kv[vd]))
let diode_b = vecmax(idio)
let vf_b = vecmax(vfd)
let esd_vf = max($vf_a, vf_b)
let diode_ua = max($diode_a, diode_b)*1e6
let rlm = min($rlm_a, rlm_b)

echo "cm_below_vcc_v = $cm_below_vcc"
echo "outer_mv = $&outer_b"
echo "outer_direct_mv = $outer_a"
echo "rlm = $&rlm"
echo "rlm_direct = $rlm_a"
echo "rlm_line = $&rlm_b"
echo "ctle1_tail_vce_min_v = $ctle1_tail_vce_min"
echo "ctle2_tail_vce_min_v = $ctle2_tail_vce_min"
echo "ctle1_vbc_max_v = $ctle1_vbc_max"
echo "ctle2_vbc_max_v = $ctle2_vbc_max"
echo "ctle1_vce_max_v = $ctle1_vce_max"
echo "ctle2_vce_max_v = $ctle2_vce_max"
echo "vcc_ma = $ivcc_ma"
echo "ctle1_ma = $ic1_ma"
echo "ctle2_ma = $ic2_ma"
echo "term_ma = $iterm_ma"
echo "vdd_ua = $ivdd_ua"
echo "pad_vpp_direct_v = $vpad_pp"
echo "diode_ua = $&diode_ua"
echo "esd_forward_max_v = $&esd_vf"
echo "slicer_preamp_tail_vce_min_v = $vce_tp"
echo "slicer_master_tail_vce_min_v = $vce_tm"
echo "slicer_slave_tail_vce_min_v = $vce_ts"
echo "slicer_clock_swing_v = $ck_swing"
.endc
.end
