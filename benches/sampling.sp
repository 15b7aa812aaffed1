* sampling: slicer sampling instant against interpolator code, through qbuf, pi_core and clkbuf

* SUPPLIES
* The lane's power-up from zero: vdd, then vcc, then the reference, in one transient with uic.
* Every fresh operating point of this deck needs a continuation method that fails at -20 C
* (doc/failures/sampling-operating-point.rst).
vvdd vdd 0 pwl(0 0 0.5n {vdd})
vvcc vcc 0 pwl(0 0 0.5n 0 1.5n {vcc})
iref vcc iref pwl(0 0 1.5n 0 2n 100u)
rref vcc iref 10meg

* CLOCK PHASES
* The lane's sources: 0.5 V swing, 20 ps edges, 50 ohm and 9.6 pF, phase k crossing its mid
* level rising at k/360 * 125 ps, so ck0 crosses at 0 mod 125 ps. Their mean level follows
* qbuf's centre tap, so the coupling caps carry no charge as vcc ramps, and each phase sits
* at the tap until its first edge after 6 ns. A clock that toggles while the tap is still low
* is rectified by qbuf's input pairs and leaves the caps charged wrongly.
etap tapf 0 xq.vt 0 1
rtap tapf tapl 1k
ctap tapl 0 0.2p                                  ; keeps the clock ripple of the tap out of the follower
eck0dc ck0_dc 0 tapl 0 1
eck90dc ck90_dc 0 tapl 0 1
eck180dc ck180_dc 0 tapl 0 1
eck270dc ck270_dc 0 tapl 0 1
vck0h ck0_h ck0_dc pwl(0 0.25 6.115n 0.25 6.135n 0)
vck90h ck90_h ck90_dc pwl(0 0.25 6.02125n 0.25 6.04125n 0)
vck180h ck180_h ck180_dc pwl(0 0.25 6.0525n 0.25 6.0725n 0)
vck270h ck270_h ck270_dc pwl(0 0.25 6.08375n 0.25 6.10375n 0)
vck0 ck0_src ck0_h pulse(-0.25 0.25 6.115n 20p 20p 42.5p 125p)
vck90 ck90_src ck90_h pulse(-0.25 0.25 6.02125n 20p 20p 42.5p 125p)
vck180 ck180_src ck180_h pulse(-0.25 0.25 6.0525n 20p 20p 42.5p 125p)
vck270 ck270_src ck270_h pulse(-0.25 0.25 6.08375n 20p 20p 42.5p 125p)
rck0 ck0_src ck0_ac 50
rck90 ck90_src ck90_ac 50
rck180 ck180_src ck180_ac 50
rck270 ck270_src ck270_ac 50
cck0 ck0_ac ck0 9.6p
cck90 ck90_ac ck90 9.6p
cck180 ck180_ac ck180 9.6p
cck270 ck270_ac ck270 9.6p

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
vqi qi 0 0
vqq qq 0 0

* BANK A STEP
* The control section moves the step; here it lies beyond every run.
vstep d 0 pulse(-0.02 0.02 1 25p 25p 1 2)

* CLOCK PATH AND SLICERS
.include $ROOT/benches/include/sampling.spice

.csparam vddcs = {vdd}
.options klu

.control
set num_threads=1
option noinit
set vddval = "$&vddcs"
save v(ckp) v(ckn) v(sp) v(sn) v(inp) v(inn) v(xq.vt) v(vbdac)

* RESULTS
setplot const
let codes = vector(4)
let codes[1] = 32
let codes[2] = 48
let codes[3] = 16
let settle = vector(4)*0
let settle[1] = 2n
let settle[2] = 15n
let settle[3] = 2n
let inst = vector(8)*0
let lead = vector(8)*0
let lag = vector(8)*0
let edge = 0
let bad = 0
let drift = 0
let ckmin = 0
let ckmax = 0
let steps = 8
let qread = 0
let tcross = 0
let tcnext = 0
let tpin = 0
let tdel = 0

* SETTLING
* The first trial starts at 12 ns, once every threshold current is within 1 % (8.1 to 10.8 ns
* after the reference in the dacbias bench), as the lane launches its first symbol. The clock
* crossing is taken at 8 and 10 ns, relative to the one just before the first trial, and
* their range is clock_settle_ps.
stop when time > 12n
tran 1p 50n 0 2p uic
set tplot = $curplot
meas tran tcs8 when v(ckp)=v(ckn) rise=1 from=8n
meas tran tcs10 when v(ckp)=v(ckn) rise=1 from=10n
meas tran tc0 when v(ckp)=v(ckn) rise=1 from=11.75n
let ckd = v(ckp) - v(ckn)
meas tran ckswing pp ckd from=11.5n to=11.875n
meas tran tapv find v(xq.vt) at=11.875n
meas tran vbdacv find v(vbdac) at=11.875n
let const.tcnext = tc0 + 250p
let dcross = 1e12*(tcs8 - tc0)
let ckat8 = dcross - 125*floor(dcross/125 + 0.5)
let dcross = 1e12*(tcs10 - tc0)
let ckat10 = dcross - 125*floor(dcross/125 + 0.5)
let settle4 = max(max(ckat8, ckat10), 0) - min(min(ckat8, ckat10), 0)
let ckswingv = ckswing/2
echo "clock_settle_ps = $&settle4"
echo "clock_crossing_8ns_ps = $&ckat8"
echo "clock_crossing_10ns_ps = $&ckat10"
echo "slicer_clock_swing_v = $&ckswingv"
echo "tap_at_first_trial_v = $&tapv"
echo "vbdac_at_first_trial_v = $&vbdacv"
setplot const

let run = 0
while run < 8
  let cc = floor(run/2)
  let dir = run - 2*cc
  let sgn = 1 - 2*dir
  let vold = -0.02*sgn
  let vnew = 0.02*sgn

* Bisection
* Each trial holds the old level for a period, steps to the new level at the trial's arrival
* time and returns at 75 ps past the clock crossing, after the decision and before the next.
* The offset of the arrival from the crossing is bisected over -96 to +32 ps. The decision is
* read 100 ps after the crossing, while the slave holds it.
  let lo = -96p
  let hi = 32p
  let seen = 0
  let n = 0
  while n < steps
    let tcross = tcnext
    let mid = (lo + hi)/2
    let tdel = tcross + mid - 12.5p
    let width = 50p - mid
    alter @vstep[pulse] = [ $&vold $&vnew $&tdel 25p 25p $&width 1 ]
    let tpause = tcross + 110p
    set tps = "$&tpause"
    delete all
    stop when time > $tps
    resume
    setplot $tplot
    let t1 = tcross - 40p
    let t2 = tcross + 40p
    meas tran tck when v(ckp)=v(ckn) rise=1 from=$&t1 to=$&t2
    let tq = tck + 100p
    meas tran qsp find v(sp) at=$&tq
    meas tran qsn find v(sn) at=$&tq
    let t1 = tdel - 10p
    let t2 = tdel + 60p
    meas tran tpn when v(inp)=v(inn) cross=1 from=$&t1 to=$&t2
    let const.qread = qsp - qsn
    let const.tpin = tpn
    let const.tcnext = tck + 250p
    setplot const
    let ph = 1e12*tcnext - 125*floor(1e12*tcnext/125)
    if run - 2*cc + n = 0
      let ckmin = ph
      let ckmax = ph
    end
    let ckmin = min(ckmin, ph)
    let ckmax = max(ckmax, ph)
    let cnow = codes[cc]
    echo "code $&cnow trial $&n: arrival $&mid s from the crossing, decision $&qread V"
    if qread*sgn > 0
      let lo = mid
      let seen = seen + 1
    else
      let hi = mid
      let seen = seen + 1000
    end
    let lag[run] = lag[run] + (tpin - tdel - 12.5p)/steps
    let n = n + 1
  end
  if seen < 1000
    let bad = bad + 1
  end
  if seen - 1000*floor(seen/1000) = 0
    let bad = bad + 1
  end

* Instant at the pins: the bisected arrival plus the mean lag from the source to the pins
  let lead[run] = -((lo + hi)/2 + lag[run])
  let inst[run] = tcnext - 250p - lead[run]

* Edge at the pins, from the last trial at code 0
  if run = 0
    setplot $tplot
    let t1 = tdel - 10p
    let t2 = tdel + 60p
    let din = v(inp) - v(inn)
    meas tran te20 when din=-0.012 rise=1 from=$&t1 to=$&t2
    meas tran te80 when din=0.012 rise=1 from=$&t1 to=$&t2
    let const.edge = te80 - te20
    setplot const
  end

  if dir = 1
    let drift = max(drift, ckmax - ckmin)
  end

* The falling steps follow one period later, so that the jump of the old level at this pause
* has passed a decision before the first trial.
  if dir = 0
    let tcnext = tcnext + 125p
  end

* Next code
* Codes run in the order 0, 32, 48, 16. From 0 to 32 and from 48 to 16 only the quadrant
* select changes, which settles in well under 2 ns. From 32 to 48 every unit's switch line
* moves 0.7 V with 4.3 ns; after 15 ns it is within 25 mV of its final level, well inside the
* 0.26 V margin of the unit cascodes.
  if dir = 1
    if cc < 3
      let code = codes[cc + 1]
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
      if qiv = 1
        alter vqi dc = $vddval
      else
        alter vqi dc = 0
      end
      if qqv = 1
        alter vqq dc = $vddval
      else
        alter vqq dc = 0
      end
      alter @vstep[pulse] = [ -0.02 0.02 1 25p 25p 1 2 ]
      let tpause = tcnext - 140p + settle[cc + 1]
      set tps = "$&tpause"
      delete all
      stop when time > $tps
      resume
      setplot $tplot
      let t1 = tpause - 125p
      meas tran tcs when v(ckp)=v(ckn) rise=1 from=$&t1
      let const.tcnext = tcs + 250p
      setplot const
    end
  end
  let run = run + 1
end

* FIGURES
* The instant is the mean of the two step directions, which cancels the slicer's own offset
* and memory. Instants are taken in code order and unwrapped before the fit.
let ps = 1e12*inst
let order = vector(4)
let order[1] = 3
let order[2] = 1
let order[3] = 2
let smp = vector(4)*0
let unw = vector(4)*0
let spread = 0
let k = 0
while k < 4
  let c = order[k]
  let d = ps[2*c + 1] - ps[2*c]
  let d = d - 125*floor(d/125 + 0.5)
  let spread = max(spread, abs(d))
  let x = ps[2*c] + d/2
  let smp[k] = x - 125*floor(x/125)
  let k = k + 1
end
let unw[0] = smp[0]
let k = 1
while k < 4
  let st = smp[k] - smp[k-1]
  let unw[k] = unw[k-1] + st - 125*floor(st/125)
  let k = k + 1
end
let cs = vector(4)*16
let cmean = mean(cs)
let umean = mean(unw)
let slope = mean((cs - cmean)*(unw - umean))/mean((cs - cmean)*(cs - cmean))
let path = smp - cs*125/64
let path = path - 125*floor(path/125)
let leadps = 1e12*mean(lead)
let lagps = 1e12*mean(lag)
let edgeps = 1e12*edge
let x0 = smp[0]
let x16 = smp[1]
let x32 = smp[2]
let x48 = smp[3]
let p0 = path[0]
let p16 = path[1]
let p32 = path[2]
let p48 = path[3]
print ps lead lag
echo "sampling_code0_ps = $&x0"
echo "sampling_code16_ps = $&x16"
echo "sampling_code32_ps = $&x32"
echo "sampling_code48_ps = $&x48"
echo "ps_per_code = $&slope"
echo "path_delay_code0_ps = $&p0"
echo "path_delay_code16_ps = $&p16"
echo "path_delay_code32_ps = $&p32"
echo "path_delay_code48_ps = $&p48"
echo "sampling_before_clock_ps = $&leadps"
echo "source_to_pin_ps = $&lagps"
echo "input_edge_ps = $&edgeps"
echo "step_direction_spread_ps = $&spread"
echo "clock_drift_ps = $&drift"
echo "bisection_failures = $&bad"
echo "simulated_ns = 50"
rusage time
.endc
.end
