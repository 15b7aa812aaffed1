* rl: differential return loss at the pads after trim
* The trim code is found as a production tester would, from the DC resistance between the
* pads, then the return loss is taken at that code from a second transient with sixteen sines
* at the port. Neither needs an operating point. rl.sh runs the two parts in ngspice runs of
* their own, because a second transient in one run stopped with "timestep too small" near 17 ns. CTLE1 is loaded by CTLE2, and CTLE2 by the
* eight slicers with dacbias and clkbuf, as in ctle.

.param tstart=20n window=16n

* SUPPLIES AND BIAS
* The lane's power-up: vdd, then vcc, then the reference, in one transient with uic, because
* with the slicer load an operating point from zero fails at ss_cold
* (doc/failures/frontend-rl-trim-search.rst).
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
vcc vcc 0 dc {vcc} pwl(0 0 0.5n 0 1.5n {vcc})
iref vcc iref dc 100u pwl(0 0 1.5n 0 2n 100u)
rref vcc iref 10meg

* PORT
* 100 ohm differential, floating so that the pads keep the common mode of the termination.
* rl.sh sets port: the port is open for the trim search, and for the return loss it carries
* sixteen sines of 10 mV, 0.5 to 8 GHz in steps of 0.5 GHz, from 20 ns.
.param port=0
bport sp sn v = {port}*0.01*(sin(6.2831853e9*0.5*(time - 20n)) + sin(6.2831853e9*1*(time - 20n)) + sin(6.2831853e9*1.5*(time - 20n)) + sin(6.2831853e9*2*(time - 20n)) + sin(6.2831853e9*2.5*(time - 20n)) + sin(6.2831853e9*3*(time - 20n)) + sin(6.2831853e9*3.5*(time - 20n)) + sin(6.2831853e9*4*(time - 20n)) + sin(6.2831853e9*4.5*(time - 20n)) + sin(6.2831853e9*5*(time - 20n)) + sin(6.2831853e9*5.5*(time - 20n)) + sin(6.2831853e9*6*(time - 20n)) + sin(6.2831853e9*6.5*(time - 20n)) + sin(6.2831853e9*7*(time - 20n)) + sin(6.2831853e9*7.5*(time - 20n)) + sin(6.2831853e9*8*(time - 20n)))
+ *0.5*(1 + tanh((time - 20n)/20p))
rsp sp rxp {50 + 1e12*(1 - port)}
rsn sn rxn {50 + 1e12*(1 - port)}

* TRIM SEARCH SOURCES
* From tstart each code holds for one window. The code bits change 0.2 to 0.8 ns into the
* window, one bit at a time, and the test current reverses 5 ns before its end, between the
* codes. After a leg turns on, the resistance needs about 10 ns to come within 0.02 ohm at
* the slow corners, because its level shifter first fights its own latch, and the first
* reading waits that long. Every step follows a tanh of time, which sets no breakpoint,
* because steps at pwl and pulse corners stopped the run ("timestep too small"). run is 1
* in the search and 0 in the return-loss transient.
vrun run 0 dc 0 pwl(0 1 1 1)
bitest rxn rxp i = v(run)*1m*tanh(64*sin(3.1415927*(time - {tstart} - {window} + 5n)/{window}))*0.5*(1 + tanh((time - {tstart} + 5n)/50p))
bt0 s0 0 v = v(run)*v(vdd)*0.5*(1 - tanh(64*sin(3.1415927*(time - {tstart} - 0.2n)/{window})))*0.5*(1 + tanh((time - {tstart} - 0.2n - {window}/2)/50p))
bt1 s1 0 v = v(run)*v(vdd)*0.5*(1 - tanh(128*sin(3.1415927*(time - {tstart} - 0.4n)/(2*{window}))))*0.5*(1 + tanh((time - {tstart} - 0.4n - {window})/50p))
bt2 s2 0 v = v(run)*v(vdd)*0.5*(1 - tanh(256*sin(3.1415927*(time - {tstart} - 0.6n)/(4*{window}))))*0.5*(1 + tanh((time - {tstart} - 0.6n - 2*{window})/50p))
bt3 s3 0 v = v(run)*v(vdd)*0.5*(1 - tanh(512*sin(3.1415927*(time - {tstart} - 0.8n)/(8*{window}))))*0.5*(1 + tanh((time - {tstart} - 0.8n - 4*{window})/50p))
vt0 t0 s0 dc 0
vt1 t1 s1 dc 0
vt2 t2 s2 dc 0
vt3 t3 s3 dc 0

* FRONT END AND SLICER LOAD
.include $ROOT/benches/include/frontend.spice
rpi vcc ibpi 2k                                 ; stands in for the interpolator
* every slicer at threshold code 0, as in ctle
vthv thv 0 0
vcal cal 0 0
veq0 eq0 0 dc {vdd} pwl(0 0 0.5n {vdd})
veq1 eq1 0 dc {vdd} pwl(0 0 0.5n {vdd})
veq2 eq2 0 dc {vdd} pwl(0 0 0.5n {vdd})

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
set best = 0

* TRIM SEARCH
* DC resistance of each code from the pad voltage 0.5 ns before the current reverses and
* 0.1 ns before the end of the window, so that offsets cancel. The current's sign alternates
* from code to code.
if $part = 1
  tran 20p 276n 0 20p uic
  linearize v(rxp) v(rxn) v(vdd)
  let vd = v(rxp) - v(rxn)
  let points = length(vd)
  if points lt 13801
    echo "trim search stopped after $&points points"
    quit 1
  end
  let vddv = v(vdd)[13800]
  set vddv = $&vddv
  set best = 0
  set rbest = 0
  set errbest = 1e9
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let polarity = 1 - 2*($code - 2*floor($code/2))
    let rdiff = polarity*(vd[1000 + 800*$code + 795] - vd[1000 + 800*$code + 525])/2e-3
    let err = abs(rdiff - 100)
    echo "trim code $code rdiff $&rdiff"
    if err lt $errbest
      set errbest = $&err
      set best = $code
      set rbest = $&rdiff
    end
  end
  echo "trim_code = $best"
  echo "rdiff_ohm = $rbest"
end

* RETURN LOSS
* The sixteen sines at the code found. Code 7 until 24.2 ns, then code 0, which the level
* shifters reach within 8 ns.
if $part = 2
  let vddv = @vdd[dc]
  set vddv = $&vddv
  alter @vrun[pwl] = [ 0 0 1 0 ]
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
  alter @veq0[pwl] = [ 0 0 0.5n $vddv 24.2n $vddv 24.25n 0 ]
  alter @veq1[pwl] = [ 0 0 0.5n $vddv 24.2n $vddv 24.25n 0 ]
  alter @veq2[pwl] = [ 0 0 0.5n $vddv 24.2n $vddv 24.25n 0 ]
  tran 1p 36n 0 2p uic
  let stop = time[length(time) - 1]
  if stop lt 35.9n
    echo "return-loss transient stopped early"
    quit 1
  end
  linearize v(rxp) v(rxn) v(sp) v(sn)
  let vd = v(rxp) - v(rxn)
  let id = (v(sp) - v(rxp))/50 - (v(sn) - v(rxn))/50
  set worst = -1000
  foreach window 22n 34n
    let w = (time ge $window)*(time lt $window + 2n)
    foreach f 0.5e9 1e9 1.5e9 2e9 2.5e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9 7.5e9 8e9
      let c = cos(2*pi*$f*time)
      let q = sin(2*pi*$f*time)
      let vre = mean(vd*c*w)
      let vim = -mean(vd*q*w)
      let ire = mean(id*c*w)
      let iim = -mean(id*q*w)
      let zre = 2*(vre*ire + vim*iim)/(ire^2 + iim^2)
      let zim = 2*(vim*ire - vre*iim)/(ire^2 + iim^2)
      let s11 = 10*log10(((zre - 100)^2 + zim^2)/((zre + 100)^2 + zim^2))
      if s11 gt $worst
        set worst = $&s11
      end
    end
    let cin = -zim/(zre^2 + zim^2)/(2*pi*8e9)*2
    echo "window at $window sdd11_at_8g $&s11 c_side_at_8g $&cin"
  end
  echo "sdd11_db = $worst"
end
.endc
.end
