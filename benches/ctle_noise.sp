* ctle noise: integrated noise at the slicer input, worst of CTLE codes 0 and 7
* The deck is the circuit of ctle.sp, and its noise runs need Newton's operating point.

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u

* SOURCE
* 50 ohm a side, noisy, as the transmitter's own output resistance. vcm, at 0 V, is kept
* because the operating point converged at all four corners with it in the deck.
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
vcm cm 0 0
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

* LATCH GUESSES
* The held latches sit at their balance point in the noise runs' operating point. Newton's
* iteration finds it at every corner only when it starts there.
.nodeset v(xa1.mp)={vcc - 0.08} v(xa1.mn)={vcc - 0.08} v(a1p)={vcc - 0.158} v(a1n)={vcc - 0.158}
.nodeset v(xa2.mp)={vcc - 0.08} v(xa2.mn)={vcc - 0.08} v(a2p)={vcc - 0.158} v(a2n)={vcc - 0.158}
.nodeset v(xa3.mp)={vcc - 0.08} v(xa3.mn)={vcc - 0.08} v(a3p)={vcc - 0.158} v(a3n)={vcc - 0.158}
.nodeset v(xae.mp)={vcc - 0.08} v(xae.mn)={vcc - 0.08} v(aep)={vcc - 0.158} v(aen)={vcc - 0.158}
.nodeset v(xb1.mp)={vcc - 0.08} v(xb1.mn)={vcc - 0.08} v(b1p)={vcc - 0.158} v(b1n)={vcc - 0.158}
.nodeset v(xb2.mp)={vcc - 0.08} v(xb2.mn)={vcc - 0.08} v(b2p)={vcc - 0.158} v(b2n)={vcc - 0.158}
.nodeset v(xb3.mp)={vcc - 0.08} v(xb3.mn)={vcc - 0.08} v(b3p)={vcc - 0.158} v(b3n)={vcc - 0.158}
.nodeset v(xbe.mp)={vcc - 0.08} v(xbe.mn)={vcc - 0.08} v(bep)={vcc - 0.158} v(ben)={vcc - 0.158}
* SLICER CLOCK
* clkbuf from 50 ohm a side at the interpolator output level, held with ckp low, so the
* bank A master latches track and the bank B master latches hold
vckp ckip 0 {vcc-0.33}
vckn ckin 0 {vcc-0.03}
rckp ckip pip 50
rckn ckin pin 50

.control
set num_threads=1
let vddv = @vdd[dc]
set vddv = $&vddv

* Newton's iteration alone, without ngspice's fall-back to a transient operating point, after
* which the noise run would be wrong.
optran 1 1 1 0 1n 0

* NOISE
* differential output noise of bank A from 10 MHz to 16 GHz, worst of codes 0 and 7
set nworst = 0
set nruns = 0
foreach eqv 0 1
  let ueq = $eqv*$vddv
  alter veq0 dc = $&ueq
  alter veq1 dc = $&ueq
  alter veq2 dc = $&ueq
  set nmv = -1
  noise v(oap,oan) vsp dec 20 10e6 16e9
  let nmv = onoise_total*1e3
  set nmv = $&nmv
  echo "eq $eqv noise_mv $nmv"
  if $nmv > 0
    let nruns = $nruns + 1
    set nruns = $&nruns
  end
  if $nmv > $nworst
    set nworst = $nmv
  end
  setplot const
end

if $nruns = 2
  echo "noise_rms_mv = $nworst"
end
.endc
.end
