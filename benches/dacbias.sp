* dacbias: power-up of vbdac and vbcas under the DAC load of eight slicers
.nodeset v(iref)=1.7 v(vbn)=0.93

* SUPPLIES AND REFERENCE
* vdd, then vcc, then the reference, stepped in 0.1 ns at 5 ns
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
vcc vcc 0 dc {vcc} pwl(0 0 0.5n 0 1.5n {vcc})
iref vcc iref dc 100u pwl(0 0 5n 0 5.1n 100u)
xb iref vbn ibdac ibpi vcc 0 bias
rpi vcc ibpi 2k
xdb ibdac vbdac vbcas vcc 0 dacbias

* SLICER DAC LOAD
* The threshold and trim DACs, cascodes and keep-alive sinks of one slicer as in
* cells/slicer.spice, at threshold code +64 and trim code -32. em stands for the
* preamplifier emitters, 1.2 V under vcc.
.subckt dacload vbdac vbcas em vdd vcc vss
XMcp em vbcas cp vss sg13_hv_nmos w=36u l=0.45u ng=6
XMcn em vbcas cn vss sg13_hv_nmos w=36u l=0.45u ng=6
XMkp cp vbdac vss vss sg13_hv_nmos w=2.4u l=4u
XMkn cn vbdac vss vss sg13_hv_nmos w=2.4u l=4u
Xth cp cn vss vss vss vss vss vss vdd vdd vbdac vcc vss thdac unit=5 bits=7
Xof cp cn vss vss vss vss vss vdd vss vss vbdac vcc vss thdac unit=1.31 bits=6
.ends dacload
bem em 0 v=max(v(vcc)-1.2,0)
x1 vbdac vbcas em vdd vcc 0 dacload
x2 vbdac vbcas em vdd vcc 0 dacload
x3 vbdac vbcas em vdd vcc 0 dacload
x4 vbdac vbcas em vdd vcc 0 dacload
x5 vbdac vbcas em vdd vcc 0 dacload
x6 vbdac vbcas em vdd vcc 0 dacload
x7 vbdac vbcas em vdd vcc 0 dacload
x8 vbdac vbcas em vdd vcc 0 dacload

.control
set num_threads=1

* FINAL VALUES
op
let vbdac_final_v = v(vbdac)
let vbcas_final_v = v(vbcas)
setplot const
let vbdac_final_v = op1.vbdac_final_v
let vbcas_final_v = op1.vbcas_final_v
let band = 0.01
let unsettled = 0
let t0 = 0
let tb = -1
let tc = -1
let ebend = 1
let ecend = 1
let bpeak = 0
let cpeak = 0
let sumpeak = 0
let settle = vector(4)
let peak = vector(4)
let k = 0

* TWO POWER-UPS
* k = 0 steps the reference after vcc. k = 1 holds the reference on while vcc ramps and
* times the lines from the end of the ramp.
while k lt 2
  if k eq 1
    alter iref pwl = [ 0 100u 45n 100u ]
  end
  tran 10p 45n 0 5p
  let const.t0 = 5.1e-9 - 3.6e-9 * const.k
  let eb = abs(v(vbdac) / const.vbdac_final_v - 1)
  let ec = abs(v(vbcas) / const.vbcas_final_v - 1)

  * a measure that finds nothing leaves the preset, which counts as unsettled
  let vbdac_band_s = -1
  let vbcas_band_s = -1
  let vbdac_end_error = 1
  let vbcas_end_error = 1
  meas tran vbdac_band_s when eb=0.01 fall=last
  meas tran vbcas_band_s when ec=0.01 fall=last
  meas tran vbdac_end_error find eb at=44.9n
  meas tran vbcas_end_error find ec at=44.9n
  let const.tb = vbdac_band_s
  let const.tc = vbcas_band_s
  let const.ebend = vbdac_end_error
  let const.ecend = vbcas_end_error

  let late = time gt const.t0
  let const.bpeak = vecmax(v(vbdac) * late)
  let const.cpeak = vecmax(v(vbcas) * late)
  let const.sumpeak = max(const.sumpeak, max(vecmax(v(x1.xth.sum)), vecmax(v(x1.xof.sum))))
  setplot const
  if tb lt 0 or tc lt 0 or ebend gt band or ecend gt band
    let unsettled = 1
  end
  let settle[2 * k] = (tb - t0) * 1e9
  let settle[2 * k + 1] = (tc - t0) * 1e9
  let peak[2 * k] = 100 * (bpeak / vbdac_final_v - 1)
  let peak[2 * k + 1] = 100 * (cpeak / vbcas_final_v - 1)
  destroy all
  let k = k + 1
end
setplot const

* FIGURES
* A line outside the band at the end stops the run on a measure that cannot succeed.
if unsettled gt 0
  echo "vbdac or vbcas is not within 1 % of its final value at the end of the run"
  tran 10p 1n
  meas tran never_settled when v(vbdac)=10
  let x = never_settled
end
echo "vbdac_final_v = $&vbdac_final_v"
echo "vbcas_final_v = $&vbcas_final_v"
let x = settle[0]
echo "vbdac_settle_ns = $&x"
let x = settle[1]
echo "vbcas_settle_ns = $&x"
let x = peak[0]
echo "vbdac_overshoot_pct = $&x"
let x = peak[1]
echo "vbcas_overshoot_pct = $&x"
let x = settle[2]
echo "vbdac_settle_vcc_ramp_ns = $&x"
let x = settle[3]
echo "vbcas_settle_vcc_ramp_ns = $&x"
let x = peak[2]
echo "vbdac_overshoot_vcc_ramp_pct = $&x"
let x = peak[3]
echo "vbcas_overshoot_vcc_ramp_pct = $&x"
echo "dac_node_max_v = $&sumpeak"
.endc
.end
