* ctle: peaking at 8 GHz at both ends of the code, and integrated noise at the slicer input
* Gain is taken from the pads to the slicer input of bank A, so the pad capacitance is not
* counted as CTLE roll-off. The termination trim is at code 5, the code found at tt.

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
xdacbias ibdac vbdac vbcas vcc 0 dacbias
rpi vcc ibpi 2k

* SOURCE
* 50 ohm a side, noisy, as the transmitter's own output resistance
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp spc 50
rsn sn snc 50
csp spc rxp 1u
csn snc rxn 1u

* PADS AND FRONT END
xpadp rxp vcc 0 pad_esd
xpadn rxn vcc 0 pad_esd
xwp rxp 0 cparasitic c=8f                     ; 50 um from pad to termination and CTLE, estimate
xwn rxn 0 cparasitic c=8f
xterm rxp rxn t0 t1 t2 t3 cal vcc vdd 0 term
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 0
vcal cal 0 0
xctle1 rxp rxn m1p m1n eq0 eq1 eq2 vbn vcc vdd 0 ctle1
xctle2 m1p m1n oap oan obp obn eq0 eq1 eq2 vbn vcc vdd 0 ctle2
veq0 eq0 0 {vdd}
veq1 eq1 0 {vdd}
veq2 eq2 0 {vdd}

* SLICER CLOCK
* clkbuf from 50 ohm a side at the interpolator output level, held with ckp low, so the
* bank A master latches track and the bank B master latches hold
vckp ckip 0 {vcc-0.33}
vckn ckin 0 {vcc-0.03}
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

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = $&vddv
let ivcc = -i(vcc)*1e3
echo "vcc_ma = $&ivcc"

* PEAKING
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  let u0 = b0*$vddv
  let u1 = b1*$vddv
  let u2 = b2*$vddv
  alter veq0 dc = $&u0
  alter veq1 dc = $&u1
  alter veq2 dc = $&u2
  ac lin 3 10e6 8e9
  let h = (v(oap) - v(oan))/(v(rxp) - v(rxn))
  let hb = (v(obp) - v(obn))/(v(rxp) - v(rxn))
  let dc_db = db(h[0])
  let pk = db(h[2]) - db(h[0])
  let pkb = db(hb[2]) - db(hb[0])
  echo "code $code dc_gain_db $&dc_db peaking_db $&pk bank_b $&pkb"
  if $code = 0
    set pmin = $&pk
  end
  if $code = 7
    set pmax = $&pk
  end
end

* NOISE
* differential output noise of bank A from 10 MHz to 16 GHz, worst of codes 0 and 7
set nworst = 0
foreach eqv 0 1
  let ueq = $eqv*$vddv
  alter veq0 dc = $&ueq
  alter veq1 dc = $&ueq
  alter veq2 dc = $&ueq
  noise v(oap,oan) vsp dec 20 10e6 16e9
  let nmv = onoise_total*1e3
  echo "eq $eqv noise_mv $&nmv"
  if nmv > $nworst
    set nworst = $&nmv
  end
  setplot const
end
echo "peaking_min_db = $pmin"
echo "peaking_max_db = $pmax"
echo "noise_rms_mv = $nworst"
.endc
.end
