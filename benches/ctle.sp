* ctle: peaking at 8 GHz at both ends of the code, and integrated noise at the slicer input
* Gain is taken from the pads to the slicer input of bank A, so the pad capacitance is not
* counted as CTLE roll-off. The termination trim is at code 5, the code found at tt.

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u

* SOURCE
* 50 ohm a side, noisy, as the transmitter's own output resistance
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp spc 50
rsn sn snc 50
csp spc rxp 1u
csn snc rxn 1u

* FRONT END AND SLICER LOAD
.include $ROOT/benches/include/frontend.spice
* the interpolator's reference resistor (pi_core XRref) as the load of ibpi; with a 2 kohm ideal
* resistor there, no operating point converged at tt
xrpi vcc ibpi 0 rppd w=1u l=11.27u
* Every slicer at threshold code 0. With the lane's codes no operating point of this deck
* converges at tt, ss_hot or ss_cold, and ngspice's transient operating point, which does
* reach the state, leaves the ac and noise runs after it wrong (-32.7 dB at 10 MHz where
* Newton's operating point gives -11.9 dB, in a scratch copy without the slicers;
* doc/failures/frontend-op-slicer-dacs.rst). A
* threshold moves the current between the two sides of each preamplifier pair and keeps
* their sum, so the load on CTLE2 changes little.
vthv thv 0 0
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 0
vcal cal 0 0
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
