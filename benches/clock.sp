* clock: qbuf edges, core time constant, clkbuf swing and edges, path delay, supplies, tail Vce, replica loop

* KLU gives the same results here in about two thirds of the time.
.options klu

* BIAS
* vramp is flat except in the power-up run, where it brings vcc of every block up from 0 V, and
* iref is flat except in the start-up run.
vcc vcc0 0 {vcc}
vramp vcc vcc0 pwl(0 0 1 0)
vdd vdd 0 {vdd}
iref vcc iref dc 100u pwl(0 100u 1 100u)
xb iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k

* CLOCK SOURCES
* As in benches/pi.sp: 500 mVpp EMF, 20 ps edges, 50 ohm, 9.6 pF coupling; ck0 crosses
* rising at 15 ps + n * 125 ps. The ac entries drive I differentially for the core time constant.
* The level sources are zero except in the start-up run, where they carry qbuf's centre tap.
vs0 s0 l0 dc 0 ac 0.5 pulse(-0.25 0.25 5p 20p 20p 42.5p 125p)
vs90 s90 l90 pulse(-0.25 0.25 36.25p 20p 20p 42.5p 125p)
vs180 s180 l180 dc 0 ac 0.5 180 pulse(0.25 -0.25 5p 20p 20p 42.5p 125p)
vs270 s270 l270 pulse(0.25 -0.25 36.25p 20p 20p 42.5p 125p)
vl0 l0 0 dc 0 pwl(0 0 1 0)
vl90 l90 0 dc 0 pwl(0 0 1 0)
vl180 l180 0 dc 0 pwl(0 0 1 0)
vl270 l270 0 dc 0 pwl(0 0 1 0)
rs0 s0 a0 50
rs90 s90 a90 50
rs180 s180 a180 50
rs270 s270 a270 50
xc0 a0 ck0 cap_cmim w=80u l=80u
xc90 a90 ck90 cap_cmim w=80u l=80u
xc180 a180 ck180 cap_cmim w=80u l=80u
xc270 a270 ck270 cap_cmim w=80u l=80u
.param cml=0
.ic v(a0)={cml} v(a90)={cml} v(a180)={cml} v(a270)={cml}

* CODE PINS
vw0 w0 0 0
vw1 w1 0 0
vw2 w2 0 0
vw3 w3 0 0
vw4 w4 0 0
vw5 w5 0 0
vw6 w6 0 0
vw7 w7 0 0
vw8 w8 0 0
vw9 w9 0 0
vw10 w10 0 0
vw11 w11 0 0
vw12 w12 0 0
vw13 w13 0 0
vw14 w14 0 0
vw15 w15 0 0
vqi qi 0 {selqi*vdd}
vqq qq 0 {selqq*vdd}

* CLOCK PATH
* vstep sits in series with the core supply; it is flat except in the supply step.
vcq vccq vcc 0
vstep vccpi vccpi0 pwl(0 0 1 0)
vccpi vccpi0 vcc dc 0 ac 0
iyp 0 xp.yp dc 0 ac 0
vck vcck vcc 0
xq ck0 ck90 ck180 ck270 ip in qp qn vbn vccq 0 qbuf
xp ip in qp qn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq op on ibpi vbn vccpi vdd 0 pi_core
xk op on ckp ckn cdp cdn vbn vcck 0 clkbuf

* SLICER AND DIVIDER LOAD
* Estimate until the slicer exists: one HBT pair (Nx=1 a side, 0.8 mA tail) for each latch
* clock pair, collectors on vcc-domain resistors that put them where a latch's upper pairs
* would. Banks A and B take the pair swapped. Two pairs stand for the first divider.
.subckt clkload cp cn vbn vcc vss
XQa ca cp e vss npn13G2 Nx=1
XQb cb cn e vss npn13G2 Nx=1
XQt e vbn et vss npn13G2 Nx=8
XRt et vss vss rppd w=1u l=5.3u m=8
XRa cm ca vss rppd w=1u l=0.7u
XRb cm cb vss rppd w=1u l=0.7u
XRc vcc cm vss rppd w=1u l=2u
.ends clkload
xla1 ckp ckn vbn vcc 0 clkload
xla2 ckp ckn vbn vcc 0 clkload
xla3 ckp ckn vbn vcc 0 clkload
xla4 ckp ckn vbn vcc 0 clkload
xla5 ckp ckn vbn vcc 0 clkload
xla6 ckp ckn vbn vcc 0 clkload
xla7 ckp ckn vbn vcc 0 clkload
xla8 ckp ckn vbn vcc 0 clkload
xlb1 ckn ckp vbn vcc 0 clkload
xlb2 ckn ckp vbn vcc 0 clkload
xlb3 ckn ckp vbn vcc 0 clkload
xlb4 ckn ckp vbn vcc 0 clkload
xlb5 ckn ckp vbn vcc 0 clkload
xlb6 ckn ckp vbn vcc 0 clkload
xlb7 ckn ckp vbn vcc 0 clkload
xlb8 ckn ckp vbn vcc 0 clkload
xld1 cdp cdn vbn vcc 0 clkload
xld2 cdp cdn vbn vcc 0 clkload

* CLKBUF ALONE
* Driven from a level-A source like the limiter output: 0.3 V swing, 20 ps edges, 300 ohm.
vbs1 bs1 0 pulse({vcc} {vcc-0.3} 5p 20p 20p 42.5p 125p)
vbs2 bs2 0 pulse({vcc-0.3} {vcc} 5p 20p 20p 42.5p 125p)
rbs1 bs1 bip 300
rbs2 bs2 bin 300
vcb vccb vcc 0
xkb bip bin bckp bckn bcdp bcdn vbn vccb 0 clkbuf
xlc1 bckp bckn vbn vcc 0 clkload
xlc2 bckp bckn vbn vcc 0 clkload
xlc3 bckp bckn vbn vcc 0 clkload
xlc4 bckp bckn vbn vcc 0 clkload
xlc5 bckp bckn vbn vcc 0 clkload
xlc6 bckp bckn vbn vcc 0 clkload
xlc7 bckp bckn vbn vcc 0 clkload
xlc8 bckp bckn vbn vcc 0 clkload
xlc9 bckn bckp vbn vcc 0 clkload
xlc10 bckn bckp vbn vcc 0 clkload
xlc11 bckn bckp vbn vcc 0 clkload
xlc12 bckn bckp vbn vcc 0 clkload
xlc13 bckn bckp vbn vcc 0 clkload
xlc14 bckn bckp vbn vcc 0 clkload
xlc15 bckn bckp vbn vcc 0 clkload
xlc16 bckn bckp vbn vcc 0 clkload
xlc17 bcdp bcdn vbn vcc 0 clkload
xlc18 bcdp bcdn vbn vcc 0 clkload

* OPERATING-POINT GUESSES
* Newton does not reach the core's operating point from zero, and gmin stepping costs more than
* the transient. The off pair of a select stage leaves its emitter floating about 0.5 V above the
* on pair's, so the select guesses follow the quadrant bits. The values are refitted from the
* first operating point, and the circuit is reparsed for every run.
.param selqi=0 selqq=0
.param gae={0.883+1.489*(vcc-2.5)+0.40*(vcc-2.5)**2} gaet={0.142-0.112*(vcc-2.5)-0.00*(vcc-2.5)**2}
+ gda={1.635+1.262*(vcc-2.5)-0.48*(vcc-2.5)**2} geg={1.580+0.913*(vcc-2.5)-0.83*(vcc-2.5)**2}
+ gegc={1.480+0.969*(vcc-2.5)-0.82*(vcc-2.5)**2} gegt={0.145-0.103*(vcc-2.5)-0.03*(vcc-2.5)**2}
+ gel={1.531+0.946*(vcc-2.5)-0.86*(vcc-2.5)**2} gelc={1.430+1.002*(vcc-2.5)-0.86*(vcc-2.5)**2}
+ gelt={0.145-0.102*(vcc-2.5)-0.03*(vcc-2.5)**2} ggn={2.350+1.105*(vcc-2.5)+0.03*(vcc-2.5)**2}
+ ggp={2.350+1.105*(vcc-2.5)+0.03*(vcc-2.5)**2} ghpe={0.142-0.114*(vcc-2.5)-0.00*(vcc-2.5)**2}
+ gia={1.434+1.036*(vcc-2.5)-0.77*(vcc-2.5)**2} gib={1.434+1.036*(vcc-2.5)-0.77*(vcc-2.5)**2}
+ gm={1.727+0.250*(vcc-2.5)+1.99*(vcc-2.5)**2} gqa={1.434+1.036*(vcc-2.5)-0.77*(vcc-2.5)**2}
+ gqb={1.434+1.036*(vcc-2.5)-0.77*(vcc-2.5)**2} grc={1.688+0.832*(vcc-2.5)-0.92*(vcc-2.5)**2}
+ grl={2.203+1.206*(vcc-2.5)+0.08*(vcc-2.5)**2} grt={0.801+0.767*(vcc-2.5)-1.68*(vcc-2.5)**2}
+ grte={0.144-0.103*(vcc-2.5)-0.03*(vcc-2.5)**2} gvbpi={0.934+0.086*(vcc-2.5)+0.96*(vcc-2.5)**2}
+ gvhb={2.281+1.318*(vcc-2.5)-0.32*(vcc-2.5)**2} gvmc={1.303+1.973*(vcc-2.5)+0.08*(vcc-2.5)**2}
+ gvme={0.143-0.112*(vcc-2.5)-0.00*(vcc-2.5)**2} gvmid={2.155+1.277*(vcc-2.5)+0.02*(vcc-2.5)**2}
+ gxs={1.613+0.935*(vcc-2.5)-0.76*(vcc-2.5)**2} gxsq={1.613+0.935*(vcc-2.5)-0.76*(vcc-2.5)**2}
+ gyn={2.426+1.040*(vcc-2.5)+0.01*(vcc-2.5)**2} gyp={2.426+1.040*(vcc-2.5)+0.01*(vcc-2.5)**2}
+ gon={0.696+0.826*(vcc-2.5)-1.68*(vcc-2.5)**2} goff={1.243+0.568*(vcc-2.5)-5.10*(vcc-2.5)**2}
+ gtail={0.141-0.104*(vcc-2.5)-0.03*(vcc-2.5)**2} gbase={0.931+0.085*(vcc-2.5)+0.96*(vcc-2.5)**2}
+ gline={1.434+1.032*(vcc-2.5)-0.76*(vcc-2.5)**2}
.nodeset v(xp.ae)={gae} v(xp.aet)={gaet} v(xp.da)={gda} v(xp.eg)={geg} v(xp.egc)={gegc}
+ v(xp.egt)={gegt} v(xp.el)={gel} v(xp.elc)={gelc} v(xp.elt)={gelt} v(xp.gn)={ggn} v(xp.gp)={ggp}
+ v(xp.hpe)={ghpe} v(xp.ia)={gia} v(xp.ib)={gib} v(xp.m)={gm} v(xp.qa)={gqa} v(xp.qb)={gqb}
+ v(xp.rc)={grc} v(xp.rl)={grl} v(xp.rt)={grt} v(xp.rte)={grte} v(xp.vbpi)={gvbpi} v(xp.vhb)={gvhb}
+ v(xp.vmc)={gvmc} v(xp.vme)={gvme} v(xp.vmid)={gvmid} v(xp.xs)={gxs} v(xp.xsq)={gxsq}
+ v(xp.yn)={gyn} v(xp.yp)={gyp} v(xp.xsi.ao)={gline} v(xp.xsi.bo)={gline}
+ v(xp.xsi.es)={selqi ? goff : gon} v(xp.xsi.ec)={selqi ? gon : goff}
+ v(xp.xsi.tse)={selqi ? 0 : gtail} v(xp.xsi.tce)={selqi ? gtail : 0}
+ v(xp.xsi.bs)={selqi ? 0 : gbase} v(xp.xsi.bc)={selqi ? gbase : 0} v(xp.xsi.selb)={selqi ? 0 : vdd}
+ v(xp.xsq.ao)={gline} v(xp.xsq.bo)={gline} v(xp.xsq.es)={selqq ? goff : gon}
+ v(xp.xsq.ec)={selqq ? gon : goff} v(xp.xsq.tse)={selqq ? 0 : gtail}
+ v(xp.xsq.tce)={selqq ? gtail : 0} v(xp.xsq.bs)={selqq ? 0 : gbase}
+ v(xp.xsq.bc)={selqq ? gbase : 0} v(xp.xsq.selb)={selqq ? 0 : vdd}

.control
set num_threads=1

* SUPPLIES AND REFERENCE
op
let tmp = v(vdd)
set vddval = "$&tmp"
let tmp = v(vcc)
set vccval = "$&tmp"
let iq = -1000*i(vcq)
let ip = -1000*i(vccpi)
let ik = -1000*i(vck)
let tmp = v(xq.vt)
set vtap = "$&tmp"
set iqs = "$&iq"
set ips = "$&ip"
set iks = "$&ik"

* GUESSES FROM THE CODE 0 OPERATING POINT
foreach net ae aet da eg egc egt el elc elt gn gp hpe ia ib m qa qb rc rl rt rte vbpi vhb vmc vme vmid xs xsq yn yp
  let tmp = v(xp.$net)
  set val = "$&tmp"
  alterparam g$net = $val
end
let tmp = v(xp.xsi.es)
set val = "$&tmp"
alterparam gon = $val
let tmp = v(xp.xsi.ec)
set val = "$&tmp"
alterparam goff = $val
let tmp = v(xp.xsi.tse)
set val = "$&tmp"
alterparam gtail = $val
let tmp = v(xp.xsi.bs)
set val = "$&tmp"
alterparam gbase = $val
let tmp = v(xp.xsi.ao)
set val = "$&tmp"
alterparam gline = $val

* CORE TIME CONSTANT
* A test current into yp sees the node's own impedance, so the -3 dB point of yp is the node's
* RC. The core supply no longer serves as the drive, because the cascode bases now follow it
* through their capacitors. The ratio of the sum node to the I line is printed beside it; it
* adds the unit pairs' own response.
alter @vs0[acmag] = 0
alter @vs180[acmag] = 0
alter @iyp[acmag] = 1
ac dec 50 1e9 1e12
let h = mag(v(xp.yp))
let h0 = h[0]
meas ac f3 when h = h0/sqrt(2) fall=1
let tmp = 1e12/(2*pi*f3)
set taus = "$&tmp"
alter @iyp[acmag] = 0
alter @vs0[acmag] = 0.5
alter @vs180[acmag] = 0.5
ac dec 50 1e9 1e12
let h = mag((v(xp.yp) - v(xp.yn))/(v(xp.ia) - v(xp.ib)))
let h0 = h[0]
meas ac f3 when h = h0/sqrt(2) fall=1
let tmp = 1e12/(2*pi*f3)
set tauls = "$&tmp"

* CLOCK RUNS AT CODES 0, 16, 32 AND 48
setplot const
let dly = vector(4)
let qedge = 0
let ledge = 0
let lamp = 0
let kedge = 0
let kbsw = 0
let kbhi = 0
let kbedge = 0
let kbdly = 0
let cdsw = 0
let cdedge = 0
let settle = 0
let epkmv = 0
let eupct = 0
let suns = 0
let surns = 0
let supk = 0
let sutap = 0
let suswing = 0
let suok = 0
let eoff = 0
let vtq = 10
let vtp = 10
let vtk = 10
let vcemax = 0
let swhi = 10
let swlo = 10
let run = 0
while run < 4
  let quad = run
  let nq = 0
  let qiv = 0
  let qqv = 0
  if quad = 1
    let nq = 16
    let qiv = 1
  end
  if quad = 2
    let qiv = 1
    let qqv = 1
  end
  if quad = 3
    let nq = 16
    let qqv = 1
  end
  set qis = "$&qiv"
  set qqs = "$&qqv"
  alterparam selqi = $qis
  alterparam selqq = $qqs
  reset
  let u = 0
  while u < 16
    set uu = "$&u"
    if u < nq
      alter vw$uu dc = $vddval
    else
      alter vw$uu dc = 0
    end
    let u = u + 1
  end
  tran 2p 550p

* Stage by stage, each delay below one period, so the sum is the absolute delay.
  let dq = v(ip) - v(in)
  let dl = v(xp.ia) - v(xp.ib)
  if quad = 1
    let dq = v(qp) - v(qn)
    let dl = v(xp.qa) - v(xp.qb)
  end
  if quad = 2
    let dq = v(in) - v(ip)
    let dl = v(xp.ia) - v(xp.ib)
  end
  if quad = 3
    let dq = v(qn) - v(qp)
    let dl = v(xp.qa) - v(xp.qb)
  end
  let dy = v(xp.yp) - v(xp.yn)
  let dlim = v(op) - v(on)
  let dk = v(ckp) - v(ckn)
  meas tran t1 when dq=0 rise=1 from=375p
  meas tran t2 when dl=0 rise=1 from=375p
  meas tran t3 when dlim=0 rise=1 from=375p
  meas tran t4 when dk=0 rise=1 from=375p
  let x0 = (t1 - 15p - 31.25p*quad)/125p
  let x1 = (t2 - t1)/125p
  let x2 = (t3 - t2)/125p
  let x3 = (t4 - t3)/125p
  let dtot = 125p*((x0 - floor(x0)) + (x1 - floor(x1)) + (x2 - floor(x2)) + (x3 - floor(x3))) + 31.25p*quad
  let const.dly[const.run] = dtot*1e12

* Edges at code 0: 0 to 100 % taken as the 20 to 80 % time over 0.6.
  if quad = 0
    meas tran qhi max dq from=375p to=500p
    meas tran qlo min dq from=375p to=500p
    let q20 = qlo + 0.2*(qhi - qlo)
    let q80 = qlo + 0.8*(qhi - qlo)
    meas tran qa when dq=q20 rise=1 from=375p
    meas tran qb when dq=q80 rise=1 from=375p
    meas tran lhi max dl from=375p to=500p
    meas tran llo min dl from=375p to=500p
    let l20 = llo + 0.2*(lhi - llo)
    let l80 = llo + 0.8*(lhi - llo)
    meas tran la when dl=l20 rise=1 from=375p
    meas tran lb when dl=l80 rise=1 from=375p
    meas tran khi max dk from=375p to=500p
    meas tran klo min dk from=375p to=500p
    let k20 = klo + 0.2*(khi - klo)
    let k80 = klo + 0.8*(khi - klo)
    meas tran ka when dk=k20 rise=1 from=375p
    meas tran kb when dk=k80 rise=1 from=375p
    let const.qedge = (qb - qa)/0.6*1e12
    let const.ledge = (lb - la)/0.6*1e12
    let const.lamp = (lhi - llo)/2*1000
    let const.kedge = (kb - ka)*1e12

* clkbuf alone: plateau levels 30 to 50 ps after the output crossings.
    let db = v(bckp) - v(bckn)
    let dbi = v(bip) - v(bin)
    meas tran bt0 when dbi=0 rise=1 from=375p
    meas tran bt1 when db=0 rise=1 from=375p
    meas tran bt2 when db=0 fall=1 from=375p
    let h1 = bt1 + 30p
    let h2 = bt1 + 50p
    let g1 = bt2 + 30p
    let g2 = bt2 + 50p
    meas tran bph avg v(bckp) from=$&h1 to=$&h2
    meas tran bpl avg v(bckp) from=$&g1 to=$&g2
    meas tran bch avg v(bcdp) from=$&h1 to=$&h2
    meas tran bcl avg v(bcdp) from=$&g1 to=$&g2
    meas tran bhi max db from=375p to=500p
    meas tran blo min db from=375p to=500p
    let b20 = blo + 0.2*(bhi - blo)
    let b80 = blo + 0.8*(bhi - blo)
    meas tran ba when db=b20 rise=1 from=375p
    meas tran bb when db=b80 rise=1 from=375p
    let dbc = v(bcdp) - v(bcdn)
    meas tran chi max dbc from=375p to=500p
    meas tran clo min dbc from=375p to=500p
    let c20 = clo + 0.2*(chi - clo)
    let c80 = clo + 0.8*(chi - clo)
    meas tran ca when dbc=c20 rise=1 from=375p
    meas tran cb when dbc=c80 rise=1 from=375p
    let xd = (bt1 - bt0)/125p
    let const.kbsw = bph - bpl
    let const.kbhi = bph
    let const.kbedge = (bb - ba)*1e12
    let const.kbdly = 125*(xd - floor(xd))
    let const.cdsw = bch - bcl
    let const.cdedge = (cb - ca)*1e12
  end

* Switch-line margins from the operating point: a unit's line above vmid while w is low,
* below it while w is high
  let u = 0
  while u < 16
    set uu = "$&u"
    let ms = v(xp.xu{$uu}.s)[0] - v(xp.vmid)[0]
    if u < nq
      let const.swlo = min(const.swlo, -ms)
    else
      let const.swhi = min(const.swhi, ms)
    end
    let u = u + 1
  end

* Tail Vce, smallest over the measured period
  let vq1 = v(xq.ei) - v(xq.eit)
  let vq2 = v(xq.eq) - v(xq.eqt)
  let vq3 = v(xq.vt) - v(xq.vte)
  meas tran m1 min vq1 from=375p to=500p
  meas tran m2 min vq2 from=375p to=500p
  meas tran m3 min vq3 from=375p to=500p
  let const.vtq = min(const.vtq, min(m1, min(m2, m3)))
  let u = 0
  while u < 16
    set uu = "$&u"
    let vu1 = v(xp.xu{$uu}.ti) - v(xp.xu{$uu}.tie)
    let vu2 = v(xp.xu{$uu}.tq) - v(xp.xu{$uu}.tqe)
    meas tran m1 min vu1 from=375p to=500p
    meas tran m2 min vu2 from=375p to=500p
    let const.vtp = min(const.vtp, min(m1, m2))
    let u = u + 1
  end
  let vs1 = v(xp.xsi.es) - v(xp.xsi.tse)
  let vs2 = v(xp.xsq.es) - v(xp.xsq.tse)
  if qiv = 1
    let vs1 = v(xp.xsi.ec) - v(xp.xsi.tce)
  end
  if qqv = 1
    let vs2 = v(xp.xsq.ec) - v(xp.xsq.tce)
  end
  let vg = v(xp.egc) - v(xp.egt)
  let vl = v(xp.elc) - v(xp.elt)
  let vr = v(xp.rt) - v(xp.rte)
  let va = v(xp.ae) - v(xp.aet)
  let vh = v(xp.vbpi) - v(xp.hpe)
  let vm = v(xp.vmc) - v(xp.vme)
  meas tran m1 min vs1 from=375p to=500p
  meas tran m2 min vs2 from=375p to=500p
  meas tran m3 min vg from=375p to=500p
  meas tran m4 min vl from=375p to=500p
  meas tran m5 min vr from=375p to=500p
  meas tran m6 min va from=375p to=500p
  meas tran m7 min vh from=375p to=500p
  meas tran m8 min vm from=375p to=500p
  let const.vtp = min(const.vtp, min(min(min(m1, m2), min(m3, m4)), min(min(m5, m6), min(m7, m8))))
  let vk1 = v(xk.e) - v(xk.et)
  let vk2 = v(xk.cf1) - v(xk.ft1)
  let vk3 = v(xk.cf2) - v(xk.ft2)
  let vk4 = v(xk.cd1) - v(xk.dt1)
  let vk5 = v(xk.cd2) - v(xk.dt2)
  meas tran m1 min vk1 from=375p to=500p
  meas tran m2 min vk2 from=375p to=500p
  meas tran m3 min vk3 from=375p to=500p
  meas tran m4 min vk4 from=375p to=500p
  meas tran m5 min vk5 from=375p to=500p
  let const.vtk = min(const.vtk, min(min(min(m1, m2), min(m3, m4)), m5))

* Largest Vce of the devices nearest the 1.6 V limit
  let w1 = v(xp.egc) - v(xp.egt)
  let w2 = v(xp.elc) - v(xp.elt)
  let w3 = v(xp.vhb) - v(xp.vbpi)
  let w4 = v(xq.vt) - v(xq.vte)
  let w5 = v(xk.cf1) - v(xk.ft1)
  let w6 = v(vccpi) - v(xp.xu0.ci1)
  let w7 = v(xp.yn) - v(xp.xu0.ci1)
  let w8 = v(vcck) - v(ckp)
  meas tran m1 max w1 from=375p to=500p
  meas tran m2 max w2 from=375p to=500p
  meas tran m3 max w3 from=375p to=500p
  meas tran m4 max w4 from=375p to=500p
  meas tran m5 max w5 from=375p to=500p
  meas tran m6 max w6 from=375p to=500p
  meas tran m7 max w7 from=375p to=500p
  meas tran m8 max w8 from=375p to=500p
  let const.vcemax = max(const.vcemax, max(max(max(m1, m2), max(m3, m4)), max(max(m5, m6), max(m7, m8))))
  setplot const
  let run = run + 1
end
let d0 = dly[0]
let d16 = dly[1]
let d32 = dly[2]
let d48 = dly[3]
let p0 = d0
let p16 = d16 - 31.25
let p32 = d32 - 62.5
let p48 = d48 - 93.75

* REPLICA LOOP: SUPPLY STEP
* Clocks held still at their mean, which is the charge the coupling caps start with; held at
* one polarity, they would move the inputs through a slow edge in the first 2 ns that the loop
* follows. The core supply steps up by 50 mV in 50 ps at 2 ns.
alter @vs0[pulse] = [ 0 0 5p 20p 20p 42.5p 125p ]
alter @vs90[pulse] = [ 0 0 36.25p 20p 20p 42.5p 125p ]
alter @vs180[pulse] = [ 0 0 5p 20p 20p 42.5p 125p ]
alter @vs270[pulse] = [ 0 0 36.25p 20p 20p 42.5p 125p ]
alter @vbs1[pulse] = [ $vccval $vccval 5p 20p 20p 42.5p 125p ]
alter @vbs2[pulse] = [ $vccval $vccval 5p 20p 20p 42.5p 125p ]
alter @vstep[pwl] = [ 0 0 2n 0 2.05n 0.05 ]
tran 50p 20n
let err = v(ibpi) - v(xp.rl)
meas tran e0 avg err from=1.5n to=2n
meas tran ef avg err from=18n to=20n
let const.eoff = 100*e0/(v(vccpi)[0] - v(ibpi)[0])
let de = abs(err - ef)
meas tran epk max de from=2n to=20n
* The error may come back from one side only, so the band is taken on its magnitude.
meas tran ts when de=1m cross=last from=2n
let const.settle = (ts - 2n)*1e9
let const.epkmv = epk*1000

* REPLICA LOOP: POWER-UP
* vcc of every block ramps from 0 V at 1 ns to its value at 3 ns, with vdd and the reference
* current present. The amplifier slews its compensation node up in about 20 ns; the error is
* taken at 55 to 60 ns.
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vramp[pwl] = [ 0 -$vccval 1n -$vccval 3n 0 ]
alter @vbs1[pulse] = [ 0 $vccval 1n 2n 2n 1 2 ]
alter @vbs2[pulse] = [ 0 $vccval 1n 2n 2n 1 2 ]
tran 50p 60n
let err = v(ibpi) - v(xp.rl)
meas tran eu avg err from=55n to=60n
meas tran vbu avg v(xp.vbpi) from=55n to=60n
let eumv = eu*1000
let tmp = (v(vccpi) - v(ibpi))
meas tran tgu avg tmp from=55n to=60n
let const.eupct = 100*eu/tgu
setplot const

* INTERPOLATOR START-UP
* vcc and vdd are up and iref steps from 0 to 100 uA between 1 and 1.1 ns, from the operating
* point without the reference. qbuf's centre tap drops from its unbiased level to its biased one
* as vbn comes up. The clock sources' level moves with it, from one operating point to the other,
* so the coupling caps carry the same charge before and after, and the clocks start toggling only
* once the tap has arrived: a clock that toggles off the tap is rectified by qbuf's input pairs and
* leaves the caps charged. Each source's level also carries its own first half swing until its
* first edge, so the clock starts from its mean.
alterparam selqi = 0
alterparam selqq = 0
reset
alter iref dc = 0
op
let tmp = v(xq.vt)
set vtoff = "$&tmp"
alterparam cml = $vtoff
reset
let vt0 = $vtoff
let vt1 = $vtap
let lo0 = vt0 + 0.25
let hi0 = vt0 - 0.25
let lo1 = vt1 + 0.25
let hi1 = vt1 - 0.25
let ti = 1.1n
let tc = 1.255n
let tq = 1.28625n
let tce = tc + 20p
let tqe = tq + 20p
let tend = 15.1n
alter @iref[pwl] = [ 0 0 1n 0 $&ti 100u ]
alter @vl0[pwl] = [ 0 $&lo0 1n $&lo0 1.2n $&lo1 $&tc $&lo1 $&tce $&vt1 ]
alter @vl180[pwl] = [ 0 $&hi0 1n $&hi0 1.2n $&hi1 $&tc $&hi1 $&tce $&vt1 ]
alter @vl90[pwl] = [ 0 $&lo0 1n $&lo0 1.2n $&lo1 $&tq $&lo1 $&tqe $&vt1 ]
alter @vl270[pwl] = [ 0 $&hi0 1n $&hi0 1.2n $&hi1 $&tq $&hi1 $&tqe $&vt1 ]
alter @vs0[pulse] = [ -0.25 0.25 $&tc 20p 20p 42.5p 125p ]
alter @vs180[pulse] = [ 0.25 -0.25 $&tc 20p 20p 42.5p 125p ]
alter @vs90[pulse] = [ -0.25 0.25 $&tq 20p 20p 42.5p 125p ]
alter @vs270[pulse] = [ 0.25 -0.25 $&tq 20p 20p 42.5p 125p ]
save op on vccpi ibpi xq.vt
tran 5p $&tend 0 5p

* Swing and reference drop period by period from the first clock edge. The swing is settled from
* the first period after which every period stays within 10 % of the mean of the last eight.
let ti = 1.1n
let tc = 1.255n
let tend = 15.1n
let vt1 = $vtap
let d = v(op) - v(on)
let r = v(vccpi) - v(ibpi)
let np = floor((tend - tc)/125p)
let sw = vector(np)
let rf = vector(np)
let k = 0
while k < np
  let ta = tc + 125p*k
  let tb = ta + 125p
  meas tran dmax max d from=$&ta to=$&tb
  meas tran dmin min d from=$&ta to=$&tb
  meas tran ravg avg r from=$&ta to=$&tb
  let sw[k] = dmax - dmin
  let rf[k] = ravg
  let k = k + 1
end
let i1 = np - 8
let i2 = np - 1
let swf = mean(sw[i1,i2])
let rff = mean(rf[i1,i2])
let ks = 0
let kr = 0
let k = 0
while k < np
  if abs(sw[k]/swf - 1) > 0.1
    let ks = k + 1
  end
  if abs(rf[k]/rff - 1) > 0.1
    let kr = k + 1
  end
  let k = k + 1
end
meas tran vte avg v(xq.vt) from=14.1n to=$&tend
let const.suns = (tc + 125p*ks - ti)*1e9
let const.surns = (tc + 125p*kr - ti)*1e9
let const.supk = 100*(vecmax(sw)/swf - 1)
let const.sutap = 1000*(vte - vt1)
let const.suswing = swf
* The limiter's swing is twice the reference drop; a final swing far from it or a settling
* in the last 4 ns means the run ended before the loop did.
let const.suok = 1
if abs(swf/(2*rff) - 1) > 0.2
  let const.suok = 0
end
if ks > np - 32
  let const.suok = 0
end
setplot const

echo "qbuf_edge_ps = $&qedge"
echo "pair_edge_ps = $&ledge"
echo "pair_amplitude_mv = $&lamp"
echo "core_tau_ps = $taus"
echo "core_line_to_sum_tau_ps = $tauls"
echo "clkbuf_swing_v = $&kbsw"
echo "clkbuf_high_v = $&kbhi"
echo "clkbuf_edge_ps = $&kbedge"
echo "clkbuf_delay_ps = $&kbdly"
echo "divider_clock_swing_v = $&cdsw"
echo "divider_clock_edge_ps = $&cdedge"
echo "chain_edge_ps = $&kedge"
echo "delay_code0_ps = $&d0"
echo "delay_code16_ps = $&d16"
echo "delay_code32_ps = $&d32"
echo "delay_code48_ps = $&d48"
echo "path_delay_code0_ps = $&p0"
echo "path_delay_code16_ps = $&p16"
echo "path_delay_code32_ps = $&p32"
echo "path_delay_code48_ps = $&p48"
echo "qbuf_vcc_ma = $iqs"
echo "pi_core_vcc_ma = $ips"
echo "clkbuf_vcc_ma = $iks"
echo "qbuf_tail_vce_min_v = $&vtq"
echo "pi_core_tail_vce_min_v = $&vtp"
echo "clkbuf_tail_vce_min_v = $&vtk"
echo "hbt_vce_max_v = $&vcemax"
echo "switch_margin_w_low_v = $&swhi"
echo "switch_margin_w_high_v = $&swlo"
echo "loop_offset_pct = $&eoff"
echo "loop_step_peak_mv = $&epkmv"
echo "loop_step_settle_ns = $&settle"
echo "loop_startup_error_pct = $&eupct"
if suok = 1
  echo "pi_startup_ns = $&suns"
else
  echo "pi_startup: the limiter swing did not settle within the run"
end
echo "pi_startup_reference_ns = $&surns"
echo "pi_startup_overshoot_pct = $&supk"
echo "pi_startup_swing_v = $&suswing"
echo "pi_startup_tap_error_mv = $&sutap"
.endc
.end
