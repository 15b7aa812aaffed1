* pulse: pulse responses from the transmitter through the lossy line to the slicer input
* One symbol at the outer level (+0.4 V a side at the source, from a zero baseline) for each
* CTLE code 0 to 7, with the front end and slicer load of fe. Cursors are taken at whole
* symbols from the peak at the bank A slicer input and given relative to it.

* SUPPLIES AND BIAS
* The power-up of fe. With the slicer load no operating point of this deck converges at
* ss_hot (doc/failures/frontend-slicer-load-op.rst).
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

* TRANSMITTER
* 50 ohm and 200 fF a side on a copy of the termination's centre tap, 15 ps edges. The first
* pulse waits for vbdac, which sets the preamplifier currents and so their input capacitance.
* Then one pulse every 11 ns, each 10 ns after its code is set, because the CTLE code
* level shifters take up to 8 ns to turn a switch on at ss_hot.
etap tapl 0 xterm.ct 0 1
vtxp txsp tapl pwl(0 0 30.0000n 0 30.0150n 0.4 30.0625n 0.4 30.0775n 0 41.0000n 0 41.0150n 0.4
+ 41.0625n 0.4 41.0775n 0 52.0000n 0 52.0150n 0.4 52.0625n 0.4 52.0775n 0
+ 63.0000n 0 63.0150n 0.4 63.0625n 0.4 63.0775n 0 74.0000n 0 74.0150n 0.4
+ 74.0625n 0.4 74.0775n 0 85.0000n 0 85.0150n 0.4 85.0625n 0.4 85.0775n 0
+ 96.0000n 0 96.0150n 0.4 96.0625n 0.4 96.0775n 0 107.0000n 0 107.0150n 0.4
+ 107.0625n 0.4 107.0775n 0)
vtxn txsn tapl pwl(0 0 30.0000n 0 30.0150n -0.4 30.0625n -0.4 30.0775n 0 41.0000n 0 41.0150n -0.4
+ 41.0625n -0.4 41.0775n 0 52.0000n 0 52.0150n -0.4 52.0625n -0.4 52.0775n 0
+ 63.0000n 0 63.0150n -0.4 63.0625n -0.4 63.0775n 0 74.0000n 0 74.0150n -0.4
+ 74.0625n -0.4 74.0775n 0 85.0000n 0 85.0150n -0.4 85.0625n -0.4 85.0775n 0
+ 96.0000n 0 96.0150n -0.4 96.0625n -0.4 96.0775n 0 107.0000n 0 107.0150n -0.4
+ 107.0625n -0.4 107.0775n 0)
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f

* CHANNEL
* the lossy line of fe and the channel's 100 nF coupling capacitors
xlinep txp acp 0 lossy_line_stand_in
xlinen txn acn 0 lossy_line_stand_in
cacp acp rxp 100n
cacn acn rxn 100n

* FRONT END
* termination at code 5, the CTLE code stepping from 0 to 7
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
veq0 eq0 0 pwl(0 0 31.0000n 0 31.0500n {vdd} 42.0000n {vdd} 42.0500n 0 53.0000n 0 53.0500n
+ {vdd} 64.0000n {vdd} 64.0500n 0 75.0000n 0 75.0500n {vdd} 86.0000n {vdd} 86.0500n 0
+ 97.0000n 0 97.0500n {vdd})
veq1 eq1 0 pwl(0 0 42.0000n 0 42.0500n {vdd} 64.0000n {vdd} 64.0500n 0 86.0000n 0 86.0500n {vdd})
veq2 eq2 0 pwl(0 0 64.0000n 0 64.0500n {vdd})

* SLICER CLOCK
* clkbuf held from 50 ohm a side with ckp low, as in ctle, so the bank A master latches track
* and no clock kickback adds to the response
eckp ckip 0 vcc 0 {1 - 0.33/vcc}
eckn ckin 0 vcc 0 {1 - 0.03/vcc}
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
save v(oap) v(oan)
tran 1p 108n 0 2p uic
let vout = v(oap) - v(oan)

* CURSORS BY CODE
foreach code 0 1 2 3 4 5 6 7
  let t0 = 30n + 11n*$code
  let tb = t0 - 0.2n
  let te = t0 + 0.05n
  let tw = t0 + 0.6n
  meas tran base avg vout from=$&tb to=$&te
  meas tran peak max vout from=$&t0 to=$&tw
  meas tran tpeak max_at vout from=$&t0 to=$&tw
  let main = peak - base
  let main_mv = main*1e3
  let main_ps = (tpeak - t0 - 7.5p)*1e12
  let tc = tpeak - 62.5p
  meas tran cm1 find vout at=$&tc
  let hm1 = (cm1 - base)/main
  let tc = tpeak + 62.5p
  meas tran c1 find vout at=$&tc
  let h1 = (c1 - base)/main
  let tc = tpeak + 125p
  meas tran c2 find vout at=$&tc
  let h2 = (c2 - base)/main
  let tc = tpeak + 187.5p
  meas tran c3 find vout at=$&tc
  let h3 = (c3 - base)/main
  let tc = tpeak + 250p
  meas tran c4 find vout at=$&tc
  let h4 = (c4 - base)/main
  echo "pulse_c{$code}_main_mv = $&main_mv"
  echo "pulse_c{$code}_main_ps = $&main_ps"
  echo "pulse_c{$code}_hm1 = $&hm1"
  echo "pulse_c{$code}_h1 = $&h1"
  echo "pulse_c{$code}_h2 = $&h2"
  echo "pulse_c{$code}_h3 = $&h3"
  echo "pulse_c{$code}_h4 = $&h4"
end

.endc
.end
