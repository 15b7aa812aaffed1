* fe: transient of pad, termination and both CTLE stages with PAM4 from the bench transmitter
* First without a channel at the highest peaking code, for headroom, device voltages and
* linearity; then through a lumped lossy line (a stand-in for the project channel, 7 dB at
* 8 GHz) at code 6, for the level at the slicer input. Levels are taken in the last part of
* holds of six symbols. Both runs follow one power-up from zero supplies.

* SUPPLIES AND BIAS
* The lane's power-up: vdd, then vcc, then the reference, in one transient with uic. With the
* slicer load no operating point of this deck converges at ss_hot
* (doc/failures/frontend-slicer-load-op.rst).
vdd vdd 0 pwl(0 0 0.5n {vdd})
vcc vcc 0 pwl(0 0 0.5n 0 1.5n {vcc})
vccterm vcc vccterm 0
vccc1 vcc vccc1 0
vccc2 vcc vccc2 0
iref vcc iref pwl(0 0 1.5n 0 2n 100u)
rref vcc iref 10meg
xbias iref vbn ibdac ibpi vcc 0 bias
xdacbias ibdac vbdac vbcas vcc 0 dacbias
rpi vcc ibpi 2k

* TRANSMITTERS
* 800 mVppd at a matched pad, 15 ps edges, 50 ohm and 200 fF a side. Both sit on a copy of
* the termination's centre tap, so the channel's 100 nF coupling capacitors carry no charge
* while the tap comes up. The direct one starts at 30 ns, the one behind the line at
* 40.03125 ns, so the slicer clock meets the data as in the direct run one line delay later.
* The line run waits 5 ns after the code step, because the CTLE code level shifters take
* up to 3 ns to turn a degeneration leg on at ss_hot.
etap tapl 0 xterm.ct 0 1
vtxp txsp tapl pwl(0.0p 0 100.0p 0 115.0p -0.4000 575.0p -0.4000 590.0p -0.1333 950.0p -0.1333 965.0p 0.1333
+ 1325.0p 0.1333 1340.0p 0.4000 1700.0p 0.4000 1715.0p -0.4000 2075.0p -0.4000
+ 2090.0p 0.4000 2450.0p 0.4000 2465.0p -0.4000 2512.5p -0.4000 2527.5p 0.4000
+ 2575.0p 0.4000 2590.0p -0.4000 2637.5p -0.4000 2652.5p 0.4000 2700.0p 0.4000
+ 2715.0p -0.1333 2762.5p -0.1333 2777.5p 0.1333 2825.0p 0.1333 2840.0p -0.4000
+ 2887.5p -0.4000 2902.5p 0.4000 2950.0p 0.4000 2965.0p 0.1333 3012.5p 0.1333
+ 3027.5p -0.1333 3075.0p -0.1333 3090.0p 0.1333 3450.0p 0.1333 3465.0p -0.1333
+ 3825.0p -0.1333 3840.0p -0.4000 4200.0p -0.4000 4215.0p 0.4000 4650.0p 0.4000 4665.0p 0) td=30n
vtxn txsn tapl pwl(0.0p 0 100.0p 0 115.0p 0.4000 575.0p 0.4000 590.0p 0.1333 950.0p 0.1333 965.0p -0.1333
+ 1325.0p -0.1333 1340.0p -0.4000 1700.0p -0.4000 1715.0p 0.4000 2075.0p 0.4000
+ 2090.0p -0.4000 2450.0p -0.4000 2465.0p 0.4000 2512.5p 0.4000 2527.5p -0.4000
+ 2575.0p -0.4000 2590.0p 0.4000 2637.5p 0.4000 2652.5p -0.4000 2700.0p -0.4000
+ 2715.0p 0.1333 2762.5p 0.1333 2777.5p -0.1333 2825.0p -0.1333 2840.0p 0.4000
+ 2887.5p 0.4000 2902.5p -0.4000 2950.0p -0.4000 2965.0p -0.1333 3012.5p -0.1333
+ 3027.5p 0.1333 3075.0p 0.1333 3090.0p -0.1333 3450.0p -0.1333 3465.0p 0.1333
+ 3825.0p 0.1333 3840.0p 0.4000 4200.0p 0.4000 4215.0p -0.4000 4650.0p -0.4000 4665.0p 0) td=30n
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
vtlp tlsp tapl pwl(0.0p 0 100.0p 0 115.0p -0.4000 575.0p -0.4000 590.0p -0.1333 950.0p -0.1333 965.0p 0.1333
+ 1325.0p 0.1333 1340.0p 0.4000 1700.0p 0.4000 1715.0p -0.4000 2075.0p -0.4000
+ 2090.0p 0.4000 2450.0p 0.4000 2465.0p -0.4000 2512.5p -0.4000 2527.5p 0.4000
+ 2575.0p 0.4000 2590.0p -0.4000 2637.5p -0.4000 2652.5p 0.4000 2700.0p 0.4000
+ 2715.0p -0.1333 2762.5p -0.1333 2777.5p 0.1333 2825.0p 0.1333 2840.0p -0.4000
+ 2887.5p -0.4000 2902.5p 0.4000 2950.0p 0.4000 2965.0p 0.1333 3012.5p 0.1333
+ 3027.5p -0.1333 3075.0p -0.1333 3090.0p 0.1333 3450.0p 0.1333 3465.0p -0.1333
+ 3825.0p -0.1333 3840.0p -0.4000 4200.0p -0.4000 4215.0p 0.4000) td=40.03125n
vtln tlsn tapl pwl(0.0p 0 100.0p 0 115.0p 0.4000 575.0p 0.4000 590.0p 0.1333 950.0p 0.1333 965.0p -0.1333
+ 1325.0p -0.1333 1340.0p -0.4000 1700.0p -0.4000 1715.0p 0.4000 2075.0p 0.4000
+ 2090.0p -0.4000 2450.0p -0.4000 2465.0p 0.4000 2512.5p 0.4000 2527.5p -0.4000
+ 2575.0p -0.4000 2590.0p 0.4000 2637.5p 0.4000 2652.5p -0.4000 2700.0p -0.4000
+ 2715.0p 0.1333 2762.5p 0.1333 2777.5p -0.1333 2825.0p -0.1333 2840.0p 0.4000
+ 2887.5p 0.4000 2902.5p -0.4000 2950.0p -0.4000 2965.0p -0.1333 3012.5p -0.1333
+ 3027.5p 0.1333 3075.0p 0.1333 3090.0p -0.1333 3450.0p -0.1333 3465.0p 0.1333
+ 3825.0p 0.1333 3840.0p 0.4000 4200.0p 0.4000 4215.0p -0.4000) td=40.03125n
rtlp tlsp tlp 50
rtln tlsn tln 50
ctlp tlp 0 200f
ctln tln 0 200f

* CHANNEL
* The direct path is closed until 34.75 ns and the line after it, each as a conductance of
* 100 S that falls to 1 nS. The direct transmitter returns to zero before, and the code steps
* to 6 after. A switch by pwl corners stopped the run at the corner ("timestep too small"),
* so the conductances follow a tanh of time, which sets no breakpoint.
bdirp txp acp i = v(txp,acp)*(50*(1 - tanh((time - 34.75n)/20p)) + 1e-9)
bdirn txn acn i = v(txn,acn)*(50*(1 - tanh((time - 34.75n)/20p)) + 1e-9)
xlinep tlp lop 0 lossy_line_stand_in
xlinen tln lon 0 lossy_line_stand_in
blinp lop acp i = v(lop,acp)*(50*(1 + tanh((time - 34.75n)/20p)) + 1e-9)
blinn lon acn i = v(lon,acn)*(50*(1 + tanh((time - 34.75n)/20p)) + 1e-9)
cacp acp rxp 100n
cacn acn rxn 100n

* FRONT END
* code 7 for the direct run, code 6 from the switch to the line
xpadp rxp vcc 0 pad_esd
xpadn rxn vcc 0 pad_esd
xwp rxp 0 cparasitic c=8f                     ; 50 um from pad to termination and CTLE, estimate
xwn rxn 0 cparasitic c=8f
xterm rxp rxn t0 t1 t2 t3 cal vccterm vdd 0 term
vt0 t0 vdd 0
vt1 t1 0 0
vt2 t2 vdd 0
vt3 t3 0 0
vcal cal 0 0
xctle1 rxp rxn m1p m1n eq0 eq1 eq2 vbn vccc1 vdd 0 ctle1
xctle2 m1p m1n oap oan obp obn eq0 eq1 eq2 vbn vccc2 vdd 0 ctle2
veq0 eq0 0 pwl(0 0 0.5n {vdd} 34.85n {vdd} 34.9n 0)
veq1 eq1 vdd 0
veq2 eq2 vdd 0

* SLICER CLOCK
* clkbuf from 50 ohm a side at the interpolator output level, which follows vcc as it ramps.
* It holds ckp low until 4 ns and then runs at 8 GHz with 20 ps edges. Its input crosses at
* mid-symbol of the direct run's pad data, rising at 51.25 ps past every 125 ps, so both
* banks' slicers switch on the eye centre.
eckc ckc 0 vcc 0 {1 - 0.18/vcc}
vckp ckip ckc pulse(-0.15 0.15 4.04125n 20p 20p 42.5p 125p)
vckn ckin ckc pulse(0.15 -0.15 4.04125n 20p 20p 42.5p 125p)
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

.options klu

.control
set num_threads=1
save v(oap) v(oan) v(obp) v(obn) v(m1p) v(m1n) v(rxp) v(rxn) v(vcc) v(vbdac) v(xterm.ct) v(ckp) v(ckn)
save v(xctle1.ep) v(xctle1.en) v(xctle1.tp) v(xctle1.tn) v(xctle2.ep) v(xctle2.en) v(xctle2.tp) v(xctle2.tn)
save v(xa1.mid) v(xa1.etp) v(xa1.tm) v(xa1.etm) v(xa1.ts) v(xa1.ets) v(xa2.mid) v(xa2.etp) v(xa2.tm) v(xa2.etm) v(xa2.ts) v(xa2.ets) v(xa3.mid) v(xa3.etp) v(xa3.tm) v(xa3.etm) v(xa3.ts) v(xa3.ets) v(xae.mid) v(xae.etp) v(xae.tm) v(xae.etm) v(xae.ts) v(xae.ets) v(xb1.mid) v(xb1.etp) v(xb1.tm) v(xb1.etm) v(xb1.ts) v(xb1.ets) v(xb2.mid) v(xb2.etp) v(xb2.tm) v(xb2.etm) v(xb2.ts) v(xb2.ets) v(xb3.mid) v(xb3.etp) v(xb3.tm) v(xb3.etm) v(xb3.ts) v(xb3.ets) v(xbe.mid) v(xbe.etp) v(xbe.tm) v(xbe.etm) v(xbe.ts) v(xbe.ets)
save i(vccterm) i(vccc1) i(vccc2) i(vdd)
save @d.xpadp.xdup.diodevdd_2kv[id] @d.xpadp.xdup.diodevdd_2kv[capcur] @d.xpadp.xdup.diodevdd_2kv[vd] @d.xpadp.xddn.diodevss_2kv[id] @d.xpadp.xddn.diodevss_2kv[capcur] @d.xpadp.xddn.diodevss_2kv[vd] @d.xpadn.xdup.diodevdd_2kv[id] @d.xpadn.xdup.diodevdd_2kv[capcur] @d.xpadn.xdup.diodevdd_2kv[vd] @d.xpadn.xddn.diodevss_2kv[id] @d.xpadn.xddn.diodevss_2kv[capcur] @d.xpadn.xddn.diodevss_2kv[vd]
tran 1p 44.68125n 0 2p uic
linearize
let t0 = 30n
let t1 = 40.03125n
let wd = (time ge t0)*(time le t0 + 4.65n)
let wl = (time ge t1)*(time le t1 + 4.65n)
let vout = v(oap) - v(oan)

* DIRECT, HIGHEST CODE
let a_m3_0 = mean(vout*(time ge t0+512.5p-62.5p)*(time le t0+512.5p))/mean((time ge t0+512.5p-62.5p)*(time le t0+512.5p))
let a_m3_1 = mean(vout*(time ge t0+2012.5p-62.5p)*(time le t0+2012.5p))/mean((time ge t0+2012.5p-62.5p)*(time le t0+2012.5p))
let a_m3_2 = mean(vout*(time ge t0+4137.5p-62.5p)*(time le t0+4137.5p))/mean((time ge t0+4137.5p-62.5p)*(time le t0+4137.5p))
let a_m3 = (a_m3_0 + a_m3_1 + a_m3_2)/3
let a_m1_0 = mean(vout*(time ge t0+887.5p-62.5p)*(time le t0+887.5p))/mean((time ge t0+887.5p-62.5p)*(time le t0+887.5p))
let a_m1_1 = mean(vout*(time ge t0+3762.5p-62.5p)*(time le t0+3762.5p))/mean((time ge t0+3762.5p-62.5p)*(time le t0+3762.5p))
let a_m1 = (a_m1_0 + a_m1_1)/2
let a_p1_0 = mean(vout*(time ge t0+1262.5p-62.5p)*(time le t0+1262.5p))/mean((time ge t0+1262.5p-62.5p)*(time le t0+1262.5p))
let a_p1_1 = mean(vout*(time ge t0+3387.5p-62.5p)*(time le t0+3387.5p))/mean((time ge t0+3387.5p-62.5p)*(time le t0+3387.5p))
let a_p1 = (a_p1_0 + a_p1_1)/2
let a_p3_0 = mean(vout*(time ge t0+1637.5p-62.5p)*(time le t0+1637.5p))/mean((time ge t0+1637.5p-62.5p)*(time le t0+1637.5p))
let a_p3_1 = mean(vout*(time ge t0+2387.5p-62.5p)*(time le t0+2387.5p))/mean((time ge t0+2387.5p-62.5p)*(time le t0+2387.5p))
let a_p3_2 = mean(vout*(time ge t0+4512.5p-62.5p)*(time le t0+4512.5p))/mean((time ge t0+4512.5p-62.5p)*(time le t0+4512.5p))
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
let ctle1_tail_vce_min = vecmin(vcet1 + 9*(1 - wd))
let ctle2_tail_vce_min = vecmin(vcet2 + 9*(1 - wd))
let ctle1_vce_max = max(vecmax(vce1*wd - 9*(1 - wd)), vecmax(vcemax_t1*wd - 9*(1 - wd)))
let ctle2_vce_max = max(vecmax(vce2*wd - 9*(1 - wd)), vecmax(vcemax_t2*wd - 9*(1 - wd)))
let ctle1_vbc_max = vecmax(vbc1*wd - 9*(1 - wd))
let ctle2_vbc_max = vecmax(vbc2*wd - 9*(1 - wd))
* slicer tails: preamplifier, master and slave of all eight
let vce_tp = vecmin(v(xa1.mid) - v(xa1.etp) + 9*(1 - wd))
let vce_tp = min(vce_tp, vecmin(v(xa2.mid) - v(xa2.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xa3.mid) - v(xa3.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xae.mid) - v(xae.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xb1.mid) - v(xb1.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xb2.mid) - v(xb2.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xb3.mid) - v(xb3.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xbe.mid) - v(xbe.etp) + 9*(1 - wd)))
let vce_tm = vecmin(v(xa1.tm) - v(xa1.etm) + 9*(1 - wd))
let vce_tm = min(vce_tm, vecmin(v(xa2.tm) - v(xa2.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xa3.tm) - v(xa3.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xae.tm) - v(xae.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xb1.tm) - v(xb1.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xb2.tm) - v(xb2.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xb3.tm) - v(xb3.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xbe.tm) - v(xbe.etm) + 9*(1 - wd)))
let vce_ts = vecmin(v(xa1.ts) - v(xa1.ets) + 9*(1 - wd))
let vce_ts = min(vce_ts, vecmin(v(xa2.ts) - v(xa2.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xa3.ts) - v(xa3.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xae.ts) - v(xae.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xb1.ts) - v(xb1.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xb2.ts) - v(xb2.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xb3.ts) - v(xb3.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xbe.ts) - v(xbe.ets) + 9*(1 - wd)))
let ckd = v(ckp) - v(ckn)
let late = (time ge t0 + 0.5n)*(time le t0 + 4.6n)
let ck_swing = (vecmax(ckd*late) - vecmin(ckd*late))/2
let cm = (v(oap) + v(oan))/2
let full = (time ge t0 + 0.2n)*(time le t0 + 4.6n)
let cm_a = mean(cm*full)/mean(full)
let vcc_a = mean(v(vcc)*full)/mean(full)
let cm_below_vcc = vcc_a - cm_a
let ivcc = i(vccterm) + i(vccc1) + i(vccc2)
let ivcc_ma = mean(ivcc*full)/mean(full)*1e3
let ic1_ma = mean(i(vccc1)*full)/mean(full)*1e3
let ic2_ma = mean(i(vccc2)*full)/mean(full)*1e3
let iterm_ma = mean(i(vccterm)*full)/mean(full)*1e3
let ivdd_ua = -mean(i(vdd)*full)/mean(full)*1e6
let vpad = v(rxp) - v(rxn)
let vpad_pp = vecmax(vpad*wd - 9*(1 - wd)) - vecmin(vpad*wd + 9*(1 - wd))
let vbdac_direct = mean(v(vbdac)*full)/mean(full)
let vbdac_end = v(vbdac)[length(time) - 1]

* LOSSY LINE, CODE 6
let b_m3_0 = mean(vout*(time ge t1+606.25p-62.5p)*(time le t1+606.25p))/mean((time ge t1+606.25p-62.5p)*(time le t1+606.25p))
let b_m3_1 = mean(vout*(time ge t1+2106.25p-62.5p)*(time le t1+2106.25p))/mean((time ge t1+2106.25p-62.5p)*(time le t1+2106.25p))
let b_m3_2 = mean(vout*(time ge t1+4231.25p-62.5p)*(time le t1+4231.25p))/mean((time ge t1+4231.25p-62.5p)*(time le t1+4231.25p))
let b_m3 = (b_m3_0 + b_m3_1 + b_m3_2)/3
let b_m1_0 = mean(vout*(time ge t1+981.25p-62.5p)*(time le t1+981.25p))/mean((time ge t1+981.25p-62.5p)*(time le t1+981.25p))
let b_m1_1 = mean(vout*(time ge t1+3856.25p-62.5p)*(time le t1+3856.25p))/mean((time ge t1+3856.25p-62.5p)*(time le t1+3856.25p))
let b_m1 = (b_m1_0 + b_m1_1)/2
let b_p1_0 = mean(vout*(time ge t1+1356.25p-62.5p)*(time le t1+1356.25p))/mean((time ge t1+1356.25p-62.5p)*(time le t1+1356.25p))
let b_p1_1 = mean(vout*(time ge t1+3481.25p-62.5p)*(time le t1+3481.25p))/mean((time ge t1+3481.25p-62.5p)*(time le t1+3481.25p))
let b_p1 = (b_p1_0 + b_p1_1)/2
let b_p3_0 = mean(vout*(time ge t1+1731.25p-62.5p)*(time le t1+1731.25p))/mean((time ge t1+1731.25p-62.5p)*(time le t1+1731.25p))
let b_p3_1 = mean(vout*(time ge t1+2481.25p-62.5p)*(time le t1+2481.25p))/mean((time ge t1+2481.25p-62.5p)*(time le t1+2481.25p))
let b_p3_2 = mean(vout*(time ge t1+4606.25p-62.5p)*(time le t1+4606.25p))/mean((time ge t1+4606.25p-62.5p)*(time le t1+4606.25p))
let b_p3 = (b_p3_0 + b_p3_1 + b_p3_2)/3
let vmid = (b_p3 + b_m3)/2
let es1 = (b_m1 - vmid)/(b_m3 - vmid)
let es2 = (b_p1 - vmid)/(b_p3 - vmid)
let rlm_b = min(vecmin(3*es1), vecmin(3*es2))
let rlm_b = min(rlm_b, 2 - 3*es1)
let rlm_b = min(rlm_b, 2 - 3*es2)
let outer_b = (b_p3 - b_m3)/2*1e3
let rlm = min(rlm_a, rlm_b)

* ESD, both runs
* conduction current only: the junction capacitance carries several 100 uA on every edge
let runs = wd + wl
let idio = max(max(@d.xpadp.xdup.diodevdd_2kv[id] - @d.xpadp.xdup.diodevdd_2kv[capcur], @d.xpadn.xdup.diodevdd_2kv[id] - @d.xpadn.xdup.diodevdd_2kv[capcur]), max(@d.xpadp.xddn.diodevss_2kv[id] - @d.xpadp.xddn.diodevss_2kv[capcur], @d.xpadn.xddn.diodevss_2kv[id] - @d.xpadn.xddn.diodevss_2kv[capcur]))
let vfd = max(max(@d.xpadp.xdup.diodevdd_2kv[vd], @d.xpadn.xdup.diodevdd_2kv[vd]), max(@d.xpadp.xddn.diodevss_2kv[vd], @d.xpadn.xddn.diodevss_2kv[vd]))
let diode_ua = vecmax(idio*runs - 1*(1 - runs))*1e6
let esd_vf = vecmax(vfd*runs - 9*(1 - runs))

echo "cm_below_vcc_v = $&cm_below_vcc"
echo "outer_mv = $&outer_b"
echo "outer_direct_mv = $&outer_a"
echo "rlm = $&rlm"
echo "rlm_direct = $&rlm_a"
echo "rlm_line = $&rlm_b"
echo "ctle1_tail_vce_min_v = $&ctle1_tail_vce_min"
echo "ctle2_tail_vce_min_v = $&ctle2_tail_vce_min"
echo "ctle1_vbc_max_v = $&ctle1_vbc_max"
echo "ctle2_vbc_max_v = $&ctle2_vbc_max"
echo "ctle1_vce_max_v = $&ctle1_vce_max"
echo "ctle2_vce_max_v = $&ctle2_vce_max"
echo "vcc_ma = $&ivcc_ma"
echo "ctle1_ma = $&ic1_ma"
echo "ctle2_ma = $&ic2_ma"
echo "term_ma = $&iterm_ma"
echo "vdd_ua = $&ivdd_ua"
echo "pad_vpp_direct_v = $&vpad_pp"
echo "diode_ua = $&diode_ua"
echo "esd_forward_max_v = $&esd_vf"
echo "slicer_preamp_tail_vce_min_v = $&vce_tp"
echo "slicer_master_tail_vce_min_v = $&vce_tm"
echo "slicer_slave_tail_vce_min_v = $&vce_ts"
echo "slicer_clock_swing_v = $&ck_swing"
echo "vbdac_direct_v = $&vbdac_direct"
echo "vbdac_end_v = $&vbdac_end"
.endc
.end
