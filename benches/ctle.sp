* ctle: peaking at 8 GHz at both ends of the code and the share of the data that passes with cal
* set, from transients that start from zero supplies, so they need no operating point
* Gain is taken from the pads to the slicer input of bank A, so the pad capacitance is not
* counted as CTLE roll-off. The termination trim is at code 5, the code found at tt.
* ctle_noise.sp holds the noise runs, because KLU, which these transients need, cannot run
* ngspice's noise analysis. ctle.sh runs each part below in an ngspice run of its own, because a
* second transient in one run stopped with "timestep too small" in clkbuf near 17 ns.

* SUPPLIES AND BIAS
* the lane's power-up order
vcc vcc 0 dc {vcc} pwl(0 0 0.5n 0 1.5n {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
iref vcc iref pwl(0 0 1.5n 0 2n 100u)
rref vcc iref 10meg

* SOURCE
* 100 ohm differential, the transmitter's own output resistance, floating so that the pads
* keep the common mode of the termination. ctle.sh turns on the stimulus of the part that runs: a
* 20 mV step at 20 ns and back at 140 ns, an 8 GHz sine of 20 mV from 20 ns, or eleven sines
* of 10 mV from 0.1 to 8 GHz, all multiples of 0.1 GHz, from 20 ns.
.param step=0 sine=0 tones=0
bsd sp sn v = {step}*0.01*(tanh((time - 20n)/100p) - tanh((time - 140n)/100p))
+ + {sine}*0.02*sin(6.2831853e9*8*(time - 20n))*0.5*(1 + tanh((time - 20n)/20p))
+ + {tones}*0.01*(sin(6.2831853e9*0.1*(time - 20n)) + sin(6.2831853e9*0.3*(time - 20n))
+ + sin(6.2831853e9*0.5*(time - 20n)) + sin(6.2831853e9*(time - 20n)) + sin(6.2831853e9*2*(time - 20n))
+ + sin(6.2831853e9*3*(time - 20n)) + sin(6.2831853e9*4*(time - 20n)) + sin(6.2831853e9*5*(time - 20n))
+ + sin(6.2831853e9*6*(time - 20n)) + sin(6.2831853e9*7*(time - 20n)) + sin(6.2831853e9*8*(time - 20n)))
+ *0.5*(1 + tanh((time - 20n)/20p))
rsp sp rxp 50
rsn sn rxn 50

* FRONT END AND SLICER LOAD
.include $ROOT/benches/include/frontend.spice
* the interpolator's reference resistor (pi_core XRref) as the load of ibpi, as in
* ctle_noise.sp, whose tt operating point did not converge with a 2 kohm ideal resistor there
xrpi vcc ibpi 0 rppd w=1u l=11.27u
* Every slicer at threshold code 0, as in ctle_noise.sp, whose Newton operating point does not
* converge with the lane's codes at tt, ss_hot or ss_cold
* (doc/failures/frontend-op-slicer-dacs.rst). These transients need no operating point but
* have not been run at the lane's codes. A threshold moves the current between the two sides
* of each preamplifier pair and keeps their sum, so the load on CTLE2 changes little.
vthv thv 0 0
vt0 t0 vdd 0
vt1 t1 0 0
vt2 t2 vdd 0
vt3 t3 0 0
vcal cal 0 dc 0 pwl(0 0 1 0)
veq0 eq0 0 dc {vdd} pwl(0 0 1 0)
veq1 eq1 0 dc {vdd} pwl(0 0 1 0)
veq2 eq2 0 dc {vdd} pwl(0 0 1 0)

* SLICER CLOCK
* clkbuf from 50 ohm a side at the interpolator output level, held with ckp low, so the
* bank A master latches track and the bank B master latches hold. The levels follow vcc as
* it ramps.
eckp ckip 0 vcc 0 {1 - 0.33/vcc}
eckn ckin 0 vcc 0 {1 - 0.03/vcc}
rckp ckip pip 50
rckn ckin pin 50

.options klu

.control
set num_threads=1
set part = 0
let vddv = @vdd[dc]
set vddv = $&vddv

* LOW-FREQUENCY GAIN
* A 20 mV step, settled for 50 ns because self-heating moves the gain for tens of ns. Code 7
* until 80 ns, then code 0. A 20 ps maximum step stopped the run at ss_hot.
if $part = 1
  alter @veq0[pwl] = [ 0 0 0.5n $vddv 80n $vddv 80.05n 0 ]
  alter @veq1[pwl] = [ 0 0 0.5n $vddv 80n $vddv 80.05n 0 ]
  alter @veq2[pwl] = [ 0 0 0.5n $vddv 80n $vddv 80.05n 0 ]
  tran 20p 200n 0 10p uic
  let stop = time[length(time) - 1]
  if stop lt 199.9n
    echo "low-frequency transient stopped early"
    quit 1
  end
  linearize v(oap) v(oan) v(rxp) v(rxn) i(vcc)
  let vo = v(oap) - v(oan)
  let vp = v(rxp) - v(rxn)
  let before7 = (time ge 10n)*(time lt 20n)
  let after7 = (time ge 70n)*(time lt 80n)
  let before0 = (time ge 130n)*(time lt 140n)
  let after0 = (time ge 190n)*(time lt 200n)
  let lf7 = (mean(vo*after7) - mean(vo*before7))/(mean(vp*after7) - mean(vp*before7))
  let lf0 = (mean(vo*after0) - mean(vo*before0))/(mean(vp*after0) - mean(vp*before0))
  echo "steps: code 7 $&lf7, code 0 $&lf0"
  let dc7 = db(lf7)
  let dc0 = db(lf0)
  let ivcc = -mean(i(vcc)*before7)/mean(before7)*1e3
  echo "vcc_ma = $&ivcc"
  echo "dc_gain_c0_db = $&dc0"
  echo "dc_gain_c7_db = $&dc7"
end

* GAIN AT 8 GHZ
* the 8 GHz sine; code 7 until 24 ns, then code 0
if $part = 2
  alter @veq0[pwl] = [ 0 0 0.5n $vddv 24n $vddv 24.05n 0 ]
  alter @veq1[pwl] = [ 0 0 0.5n $vddv 24n $vddv 24.05n 0 ]
  alter @veq2[pwl] = [ 0 0 0.5n $vddv 24n $vddv 24.05n 0 ]
  tran 1p 36n 0 2p uic
  let stop = time[length(time) - 1]
  if stop lt 35.9n
    echo "8 GHz transient stopped early"
    quit 1
  end
  linearize v(oap) v(oan) v(rxp) v(rxn)
  let vo = v(oap) - v(oan)
  let vp = v(rxp) - v(rxn)
  let c = cos(2*pi*8e9*time)
  let q = sin(2*pi*8e9*time)
  let w7 = (time ge 22n)*(time lt 24n)
  let w0 = (time ge 34n)*(time lt 36n)
  let hf7 = db(sqrt(mean(vo*c*w7)^2 + mean(vo*q*w7)^2)/sqrt(mean(vp*c*w7)^2 + mean(vp*q*w7)^2))
  let hf0 = db(sqrt(mean(vo*c*w0)^2 + mean(vo*q*w0)^2)/sqrt(mean(vp*c*w0)^2 + mean(vp*q*w0)^2))
  echo "gain_8g_c0_db = $&hf0"
  echo "gain_8g_c7_db = $&hf7"
end

* CAL SHARE
* The lane's CTLE code, 4 at the slow corners and 5 at the others, and the eleven sines, with cal
* clear and then, 15 ns after it is set, with cal set. The share is the ratio of the two gains
* from pad to slicer input, the largest over the sines. The output's mean and slope over each
* window are taken out first, because the output's offset still settles after cal switches
* and would read as a sine at 0.1 GHz.
if $part = 3
  let code = 5 - (@vcc[dc] lt 2.45)
  let u0 = (code - 2*floor(code/2))*$vddv
  let u1 = (floor(code/2) - 2*floor(code/4))*$vddv
  let u2 = floor(code/4)*$vddv
  alter @veq0[pwl] = [ 0 0 0.5n $&u0 ]
  alter @veq1[pwl] = [ 0 0 0.5n $&u1 ]
  alter @veq2[pwl] = [ 0 0 0.5n $&u2 ]
  alter @vcal[pwl] = [ 0 0 40.1n 0 40.15n $vddv ]
  set code = $&code
  tran 1p 65n 0 2p uic
  let stop = time[length(time) - 1]
  if stop lt 64.9n
    echo "cal transient stopped early"
    quit 1
  end
  linearize v(oap) v(oan) v(rxp) v(rxn) v(xctle1.sb) v(vcc)
  let vo = v(oap) - v(oan)
  let vp = v(rxp) - v(rxn)
  let share = 0
  let fshare = 0
  let wc = (time ge 30n)*(time lt 40n)
  let ws = (time ge 55n)*(time lt 65n)
  let tc = time - 35n
  let ts = time - 60n
  let oc = vo - mean(vo*wc)/mean(wc) - tc*mean(vo*tc*wc)/mean(tc*tc*wc)
  let os = vo - mean(vo*ws)/mean(ws) - ts*mean(vo*ts*ws)/mean(ts*ts*ws)
  foreach f 0.1e9 0.3e9 0.5e9 1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9
    let c = cos(2*pi*$f*time)
    let q = sin(2*pi*$f*time)
    let clear = sqrt(mean(oc*c*wc)^2 + mean(oc*q*wc)^2)/sqrt(mean(vp*c*wc)^2 + mean(vp*q*wc)^2)
    let gset = sqrt(mean(os*c*ws)^2 + mean(os*q*ws)^2)/sqrt(mean(vp*c*ws)^2 + mean(vp*q*ws)^2)
    echo "share at $f $&gset $&clear"
    if gset/clear gt share
      let share = gset/clear
      let fshare = $f
    end
  end
  let sbase = mean(v(xctle1.sb)*ws)/mean(ws)/mean(v(vcc)*ws)*mean(ws)
  let sbclear = mean(v(xctle1.sb)*wc)/mean(wc)/mean(v(vcc)*wc)*mean(wc)
  echo "steering bases at $&sbclear vcc with cal clear and $&sbase vcc with cal set"
  let share_pct = share*100
  let fshare_ghz = fshare/1e9
  echo "cal share largest at $&fshare_ghz GHz, code $code"
  echo "cal_share_pct = $&share_pct"
end
.endc
.end
