* ctle: peaking at 8 GHz at both ends of the code, and integrated noise at the slicer input
* Gain is taken from the pads to the slicer input of bank A, so the pad capacitance is not
* counted as CTLE roll-off. The termination trim is at code 5, the code found at tt.

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k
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
