* pi: phase, monotonicity, INL, swing and boundary shift of the interpolator over 64 codes

* KLU gives the same phases here in about two thirds of the time. Under KLU one operating point
* at ss_hot (code 46) fails without the 1 pS shunts on every node; the default solver finds the
* same point without them.
.options klu rshunt=1e12

* BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xb iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k

* CLOCK SOURCES
* 500 mVpp EMF, 20 ps edges (0 to 100 %) behind 50 ohm, ac-coupled through 9.6 pF into the
* qbuf terminations. ck0 crosses its mid level rising at 15 ps + n * 125 ps. The coupling caps
* start at the sources' mean value, so the first periods carry no bias step.
vs0 s0 0 pulse(-0.25 0.25 5p 20p 20p 42.5p 125p)
vs90 s90 0 pulse(-0.25 0.25 36.25p 20p 20p 42.5p 125p)
vs180 s180 0 pulse(0.25 -0.25 5p 20p 20p 42.5p 125p)
vs270 s270 0 pulse(0.25 -0.25 36.25p 20p 20p 42.5p 125p)
rs0 s0 a0 50
rs90 s90 a90 50
rs180 s180 a180 50
rs270 s270 a270 50
xc0 a0 ck0 cap_cmim w=80u l=80u
xc90 a90 ck90 cap_cmim w=80u l=80u
xc180 a180 ck180 cap_cmim w=80u l=80u
xc270 a270 ck270 cap_cmim w=80u l=80u
.ic v(a0)=0 v(a90)=0 v(a180)=0 v(a270)=0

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
vccpi vccpi 0 {vcc}
xq ck0 ck90 ck180 ck270 ip in qp qn vbn vcc 0 qbuf
xp ip in qp qn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq op on ibpi vbn vccpi vdd 0 pi_core
xk op on ckp ckn cdp cdn vbn vcc 0 clkbuf

* SLICER AND DIVIDER CLOCK LOAD
* Estimate in place of 16 latch clock pairs (13 fF a side each) and two divider pairs,
* to keep the 68 transients of this bench short; benches/clock.sp loads clkbuf with the pairs.
xlp ckp 0 cparasitic c=210f
xln ckn 0 cparasitic c=210f
xldp cdp 0 cparasitic c=26f
xldn cdn 0 cparasitic c=26f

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

* REFERENCE AND SUPPLY
op
let tmp = v(vdd)
set vddval = "$&tmp"
let tmp = v(vcc) - v(ibpi)
set target = "$&tmp"
let tmp = -1000*i(vccpi)
set ipi = "$&tmp"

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

* RUNS
* Runs 0 to 63 are the codes. Runs 64 to 67 repeat codes 0, 16, 32 and 48 with the
* polarity of the deselected input inverted (qq at codes 0 and 32, qi at 16 and 48).
setplot const
let nrun = 68
let phr = vector(nrun)
let phf = vector(nrun)
let sw = vector(nrun)
let run = 0
while run < nrun
  let code = run
  let flip = 0
  if run >= 64
    let code = 16*(run - 64)
    let flip = 1
  end
  let quad = floor(code/16)
  let kk = code - 16*quad
  let nq = kk
  let qiv = 0
  let qqv = 0
  if quad = 1
    let nq = 16 - kk
    let qiv = 1
  end
  if quad = 2
    let qiv = 1
    let qqv = 1
  end
  if quad = 3
    let nq = 16 - kk
    let qqv = 1
  end
  if flip = 1
    if quad = 0
      let qqv = 1 - qqv
    end
    if quad = 2
      let qqv = 1 - qqv
    end
    if quad = 1
      let qiv = 1 - qiv
    end
    if quad = 3
      let qiv = 1 - qiv
    end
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

* Three periods settle the shaping poles; the fourth is measured.
  tran 2p 550p
  let d = v(op) - v(on)
  meas tran tr when d=0 rise=1 from=375p
  meas tran tf when d=0 fall=1 from=375p
  let th1 = tr + 21.25p
  let th2 = tr + 41.25p
  let tl1 = tf + 21.25p
  let tl2 = tf + 41.25p
  meas tran dhi avg d from=$&th1 to=$&th2
  meas tran dlo avg d from=$&tl1 to=$&tl2
  let xr = (tr - 15p)/125p
  let xf = (tf - 77.5p)/125p
  let const.phr[const.run] = (xr - floor(xr))*360
  let const.phf[const.run] = (xf - floor(xf))*360
  let const.sw[const.run] = (dhi - dlo)/2
  setplot const
  let run = run + 1
end

* FIGURES
* Phases are unwrapped over the 64 codes; the step from code 63 back to code 0 is counted
* as a step too. INL is taken against the least-squares line through the 64 phases.
let tgt = $target
let nonmono = 0
let inl = 0
let x = vector(64)
foreach edge phr phf
  let q = $edge
  let p = q[0,63]
  let ph = vector(64)
  let ph[0] = p[0]
  let c = 1
  while c < 64
    let st = p[c] - p[c-1]
    let st = st - 360*floor((st + 180)/360)
    if st < 0
      let nonmono = nonmono + 1
    end
    let ph[c] = ph[c-1] + st
    let c = c + 1
  end
  let st = p[0] + 360 - ph[63]
  let st = st - 360*floor((st + 180)/360)
  if st < 0
    let nonmono = nonmono + 1
  end
  let xm = mean(x)
  let ym = mean(ph)
  let slope = mean((x - xm)*(ph - ym))/mean((x - xm)*(x - xm))
  let res = abs(ph - ym - slope*(x - xm))
  if vecmax(res) > inl
    let inl = vecmax(res)
  end
end
let swc = sw[0,63]
let swerr = 100*vecmax(abs(swc/tgt - 1))
let bshift = 0
let b = 0
while b < 4
  let c0 = 16*b
  let dr = phr[64 + b] - phr[c0]
  let dr = abs(dr - 360*floor((dr + 180)/360))
  let df = phf[64 + b] - phf[c0]
  let df = abs(df - 360*floor((df + 180)/360))
  if dr > bshift
    let bshift = dr
  end
  if df > bshift
    let bshift = df
  end
  let b = b + 1
end
let ph0 = phr[0]
let ph16 = phr[16]
let ph32 = phr[32]
let ph48 = phr[48]
let swmin = vecmin(swc)
let swmax = vecmax(swc)
print phr phf sw > pi_codes.txt
echo "nonmonotonic_steps = $&nonmono"
echo "inl_deg = $&inl"
echo "swing_error_pct = $&swerr"
echo "boundary_shift_deg = $&bshift"
echo "swing_target_v = $target"
echo "swing_min_v = $&swmin"
echo "swing_max_v = $&swmax"
echo "phase_code0_deg = $&ph0"
echo "phase_code16_deg = $&ph16"
echo "phase_code32_deg = $&ph32"
echo "phase_code48_deg = $&ph48"
echo "pi_core_vcc_ma = $ipi"
.endc
.end
