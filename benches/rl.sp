* rl: differential return loss at the pads after trim
* The trim code is found as a production tester would, from the DC resistance between the
* pads, then the AC run is made at that code. CTLE1 is loaded by CTLE2, and CTLE2 by a
* stand-in for the slicer preamplifiers.

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* PORT
* 50 ohm a side; the series capacitors keep the port out of the DC measurement
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp spc 50
rsn sn snc 50
csp spc rxp 1u
csn snc rxn 1u
itest rxn rxp dc 0

* PADS AND FRONT END
xpadp rxp vcc 0 pad_esd
xpadn rxn vcc 0 pad_esd
xwp rxp 0 cparasitic c=8f                     ; 50 um from pad to termination and CTLE, estimate
xwn rxn 0 cparasitic c=8f
xterm rxp rxn t0 t1 t2 t3 cal vcc vdd 0 term
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vcal cal 0 0
xctle1 rxp rxn m1p m1n eq0 eq1 eq2 vbn vcc vdd 0 ctle1
xctle2 m1p m1n oap oan obp obn eq0 eq1 eq2 vbn vcc vdd 0 ctle2
veq0 eq0 0 {vdd}
veq1 eq1 0 {vdd}
veq2 eq2 0 {vdd}

* SLICER INPUT STAND-IN
* Four preamplifier pairs a side and 150 um of wire, until the slicer exists
xla1 oap oan vbn vcc 0 preamp_stand_in
xla2 oap oan vbn vcc 0 preamp_stand_in
xla3 oap oan vbn vcc 0 preamp_stand_in
xla4 oap oan vbn vcc 0 preamp_stand_in
xlb1 obp obn vbn vcc 0 preamp_stand_in
xlb2 obp obn vbn vcc 0 preamp_stand_in
xlb3 obp obn vbn vcc 0 preamp_stand_in
xlb4 obp obn vbn vcc 0 preamp_stand_in
xwap oap 0 cparasitic c=22f                   ; 150 um at 0.15 fF/um, estimate
xwan oan 0 cparasitic c=22f
xwbp obp 0 cparasitic c=22f
xwbn obn 0 cparasitic c=22f

.subckt preamp_stand_in inp inn vbn vcc vss
xq1 c1 inp e1 vss npn13G2 Nx=2
xq2 c2 inn e2 vss npn13G2 Nx=2
xr1 vcc c1 vss rppd w=1u l=1.2u
xr2 vcc c2 vss rppd w=1u l=1.2u
xe1 e1 tail vss rppd w=1u l=0.25u
xe2 e2 tail vss rppd w=1u l=0.25u
xt tail vbn te vss npn13G2 Nx=10
xrt te vss vss rppd w=1u l=5.3u m=10
.ends preamp_stand_in

.control
set num_threads=1

* TRIM SEARCH
* +/-1 mA between the pads, both signs, so that offsets cancel
op
let vddv = v(vdd)
set vddv = $&vddv
set best = 0
set rbest = 0
set errbest = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  let u0 = b0*$vddv
  let u1 = b1*$vddv
  let u2 = b2*$vddv
  let u3 = b3*$vddv
  alter vt0 dc = $&u0
  alter vt1 dc = $&u1
  alter vt2 dc = $&u2
  alter vt3 dc = $&u3
  alter itest dc = 1m
  op
  let vd = v(rxp) - v(rxn)
  set vplus = $&vd
  alter itest dc = -1m
  op
  let vd = v(rxp) - v(rxn)
  let rdiff = ($vplus - vd)/2e-3
  let err = abs(rdiff - 100)
  echo "trim code $code rdiff $&rdiff"
  if err < $errbest
    set errbest = $&err
    set best = $code
    set rbest = $&rdiff
  end
end
alter itest dc = 0
let b3 = floor($best/8)
let b2 = floor(($best - 8*b3)/4)
let b1 = floor(($best - 8*b3 - 4*b2)/2)
let b0 = $best - 8*b3 - 4*b2 - 2*b1
let u0 = b0*$vddv
let u1 = b1*$vddv
let u2 = b2*$vddv
let u3 = b3*$vddv
alter vt0 dc = $&u0
alter vt1 dc = $&u1
alter vt2 dc = $&u2
alter vt3 dc = $&u3

* RETURN LOSS
* worst of the lowest and the highest peaking code
set worst = -1000
foreach eqv 0 1
  let ueq = $eqv*$vddv
  alter veq0 dc = $&ueq
  alter veq1 dc = $&ueq
  alter veq2 dc = $&ueq
  ac lin 800 10e6 8e9
  let vd = v(rxp) - v(rxn)
  let id = (v(sp) - v(spc))/50 - (v(sn) - v(snc))/50
  let zd = 2*vd/id
  let s11db = db((zd - 100)/(zd + 100))
  let m = maximum(s11db)
  if m > $worst
    set worst = $&m
  end
  let cin = imag(1/zd[799])/(2*pi*8e9)*2
  let rin = real(zd[0])
  echo "eq $eqv sdd11_max $&m c_side_at_8g $&cin r_at_10m $&rin"
end
echo "trim_code = $best"
echo "rdiff_ohm = $rbest"
echo "sdd11_db = $worst"
.endc
.end
