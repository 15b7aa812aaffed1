* sampling: slicer sampling instant against interpolator code, through qbuf, pi_core and clkbuf
.nodeset v(iref)=1.7 v(vbn)=0.93

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xb iref vbn ibdac ibpi vcc 0 bias
xdb ibdac vbdac vbcas vcc 0 dacbias

* CLOCK PHASES
* The lane's sources: 0 to 0.5 V, 20 ps edges, 50 ohm, phase k crossing 0.25 V rising at
* k/360 * 125 ps, so ck0 crosses at 0 mod 125 ps. They reach qbuf through 9.6 pF because its
* terminations sit on its own centre tap, which a DC path to ground would pull down. The
* coupling caps start at the sources' mean value.
vck0 s0 0 pulse(0 0.5 115p 20p 20p 42.5p 125p)
vck90 s90 0 pulse(0 0.5 21.25p 20p 20p 42.5p 125p)
vck180 s180 0 pulse(0 0.5 52.5p 20p 20p 42.5p 125p)
vck270 s270 0 pulse(0 0.5 83.75p 20p 20p 42.5p 125p)
rck0 s0 a0 50
rck90 s90 a90 50
rck180 s180 a180 50
rck270 s270 a270 50
xc0 a0 ck0 cap_cmim w=80u l=80u
xc90 a90 ck90 cap_cmim w=80u l=80u
xc180 a180 ck180 cap_cmim w=80u l=80u
xc270 a270 ck270 cap_cmim w=80u l=80u
.ic v(a0)=0.25 v(a90)=0.25 v(a180)=0.25 v(a270)=0.25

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

* CLOCK PATH
xq ck0 ck90 ck180 ck270 ip in qp qn vbn vcc 0 qbuf
xp ip in qp qn w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq op on ibpi vbn vcc vdd 0 pi_core
xk op on ckp ckn cdp cdn vbn vcc 0 clkbuf

* INPUT
* Differential step behind the CTLE2 output loads (140 ohm a side) at the CTLE2 output common
* mode: 25 ps ramp, 15 ps from 20 to 80 %. An ideal source at the pins leaves the operating
* point without a solution. The common mode is a line through the fe bench's figures
* (vcc - 0.348 V at 2.5 V, vcc - 0.377 V at 2.375 V, vcc - 0.318 V at 2.625 V). The control
* section moves the step; here it lies beyond every run.
vstep d 0 pulse(-0.02 0.02 1 25p 25p 1 2)
vcm cm 0 {vcc - 0.348 + 0.236*(vcc - 2.5)}
esp srcp cm d 0 0.5
esn srcn cm d 0 -0.5
rsp srcp inp 140
rsn srcn inn 140
* the other three preamplifiers of bank A and 100 um of wire
xcinp inp 0 cparasitic c=30f
xcinn inn 0 cparasitic c=30f

* SLICER
* Bank A's middle data slicer at threshold code 0
xs inp inn ckp ckn sp sn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbdac vbcas vcc 0 slicer

* OUTPUT LOAD
* Gray decoder input, one CML flip-flop input and 100 um of wire, as in the slicer bench
xcsp sp 0 cparasitic c=15f
xcsn sn 0 cparasitic c=15f
xql1 l1n sp el1 0 npn13G2 Nx=1 selft=0
xql2 l1p sn el1 0 npn13G2 Nx=1 selft=0
xql3 l2n sp el2 0 npn13G2 Nx=1 selft=0
xql4 l2p sn el2 0 npn13G2 Nx=1 selft=0
xql5 l3n sp el3 0 npn13G2 Nx=1 selft=0
xql6 l3p sn el3 0 npn13G2 Nx=1 selft=0
xql1t el1 vbn el1e 0 npn13G2 Nx=5 selft=0
xrl1t el1e 0 0 rppd w=1u l=5.3u m=5
xql2t el2 vbn el2e 0 npn13G2 Nx=5 selft=0
xrl2t el2e 0 0 rppd w=1u l=5.3u m=5
xql3t el3 vbn el3e 0 npn13G2 Nx=5 selft=0
xrl3t el3e 0 0 rppd w=1u l=5.3u m=5
xrl1p vcc l1p 0 rppd w=1u l=2u
xrl1n vcc l1n 0 rppd w=1u l=2u
xrl2p vcc l2p 0 rppd w=1u l=2u
xrl2n vcc l2n 0 rppd w=1u l=2u
xrl3p vcc l3p 0 rppd w=1u l=2u
xrl3n vcc l3n 0 rppd w=1u l=2u

* OTHER CLOCK LOADS
* The stand-in of the clock bench for every other latch clock pair: seven slicers (two pairs
* each, bank B's swapped) and the first divider (two pairs).
.subckt clkload cp cn vbn vcc vss
XQa ca cp e vss npn13G2 Nx=1
XQb cb cn e vss npn13G2 Nx=1
XQt e vbn et vss npn13G2 Nx=8
XRt et vss vss rppd w=1u l=5.3u m=8
XRa cm ca vss rppd w=1u l=0.7u
XRb cm cb vss rppd w=1u l=0.7u
XRc vcc cm vss rppd w=1u l=2u
.ends clkload
xla1 ckp ckn vbn vcc 0 clkload
xla2 ckp ckn vbn vcc 0 clkload
xla3 ckp ckn vbn vcc 0 clkload
xla4 ckp ckn vbn vcc 0 clkload
xla5 ckp ckn vbn vcc 0 clkload
xla6 ckp ckn vbn vcc 0 clkload
xlb1 ckn ckp vbn vcc 0 clkload
xlb2 ckn ckp vbn vcc 0 clkload
xlb3 ckn ckp vbn vcc 0 clkload
xlb4 ckn ckp vbn vcc 0 clkload
xlb5 ckn ckp vbn vcc 0 clkload
xlb6 ckn ckp vbn vcc 0 clkload
xlb7 ckn ckp vbn vcc 0 clkload
xlb8 ckn ckp vbn vcc 0 clkload
xld1 cdp cdn vbn vcc 0 clkload
xld2 cdp cdn vbn vcc 0 clkload

.csparam vddcs = {vdd}

.control
set num_threads=1
option noinit
set vddval = "$&vddcs"
save v(ckp) v(ckn) v(sp) v(sn) v(inp) v(inn)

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
* Each fresh operating point of this deck needs gmin stepping, which does not always get
* through, so every measurement runs in one transient from the one operating point at code 0.
* The transient pauses after each trial to place the next step and, between codes, to set the
* code pins. The clock crossing still moves by 0.8 ps over the first 2 ns after the operating
* point, so the first trial waits for 4 ns.
stop when time > 4n
tran 2p 42n
set tplot = $curplot
meas tran tc0 when v(ckp)=v(ckn) rise=1 from=3.875n
let const.tcnext = tc0 + 250p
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
.endc
.end
