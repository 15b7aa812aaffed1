* rl: differential return loss at the pads after trim
* The trim code is found as a production tester would, from the DC resistance between the
* pads, then the AC run is made at that code. CTLE1 is loaded by CTLE2, and CTLE2 by the
* eight slicers with dacbias and clkbuf, as in ctle.

.param tstart=20n window=16n

* SUPPLIES AND BIAS
* The lane's power-up: vdd, then vcc, then the reference, in one transient with uic, because
* with the slicer load an operating point from zero fails at ss_cold
* (doc/failures/frontend-rl-trim-search.rst). The dc values serve the AC runs.
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
vcc vcc 0 dc {vcc} pwl(0 0 0.5n 0 1.5n {vcc})
iref vcc iref dc 100u pwl(0 0 1.5n 0 2n 100u)
rref vcc iref 10meg

* PORT
* 50 ohm a side; the series capacitors keep the port out of the DC measurement
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp spc 50
rsn sn snc 50
csp spc rxp 1u
csn snc rxn 1u

* TRIM SEARCH SOURCES
* From tstart each code holds for one window. The code bits change 0.2 to 0.8 ns into the
* window, one bit at a time, and the test current reverses 5 ns before its end, between the
* codes. After a leg turns on, the resistance needs about 10 ns to come within 0.02 ohm at
* the slow corners, because its level shifter first fights its own latch, and the first
* reading waits that long. Every step follows a tanh of time, which sets no breakpoint,
* because steps at pwl and pulse corners stopped the run ("timestep too small"). run is 1
* in the transient and 0 in the operating points of the AC runs.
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
* Every slicer at threshold code 0, as in ctle, for the operating points of the AC runs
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

.control
set num_threads=1

* TRIM SEARCH
* DC resistance of each code from the pad voltage 0.5 ns before the current reverses and
* 0.1 ns before the end of the window, so that offsets cancel. The current's sign alternates
* from code to code. The port capacitors are made negligible for the transient, because
* 1 uF would charge through 50 ohm for microseconds.
alter csp = 1e-18
alter csn = 1e-18
tran 20p 276n 0 20p uic
linearize v(rxp) v(rxn) v(vdd)
let vd = v(rxp) - v(rxn)
let points = length(vd)
if points < 13801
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
  if err < $errbest
    set errbest = $&err
    set best = $code
    set rbest = $&rdiff
  end
end

* RETURN LOSS
* worst of the lowest and the highest peaking code, at the code found
alter csp = 1u
alter csn = 1u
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
