* dacbias: slicer DAC currents from power-up, and the other slicers through one slicer's code step
.nodeset v(iref)=1.7 v(vbn)=0.93
.csparam vddv = {vdd}
.csparam vccv = {vcc}

* SUPPLIES AND REFERENCE
* the lane's order: vdd, then vcc over 0.5 to 1.5 ns, then the reference over 1.5 to 2 ns
vdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
vcc vcc 0 dc {vcc} pwl(0 0 0.5n 0 1.5n {vcc})
iref vcc iref dc 100u pwl(0 0 1.5n 0 2n 100u)
xb iref vbn ibdac ibpi vcc 0 bias
rpi vcc ibpi 2k
vdb vcc vccdb 0
xdb ibdac vbdac vbcas vccdb 0 dacbias

* SLICER DAC LOAD
* The DACs, cascodes and keep-alive sinks of one slicer as in cells/slicer.spice. em stands
* for the preamplifier emitters, 1.2 V under vcc, and vmp and vmn carry the current of each
* side: with a positive threshold code and a negative trim code, the threshold current flows
* in vmn and the trim current in vmp, each with its 2.5 uA keep-alive.
.subckt dacload vbdac vbcas em t0 t1 t2 t3 t4 t5 t6 ts o0 o1 o2 o3 o4 o5 os vcc vss
vmp em ep 0
vmn em en 0
XMcp ep vbcas cp vss sg13_hv_nmos w=36u l=0.45u ng=6
XMcn en vbcas cn vss sg13_hv_nmos w=36u l=0.45u ng=6
XMkp cp vbdac vss vss sg13_hv_nmos w=1.1u l=2.2u
XMkn cn vbdac vss vss sg13_hv_nmos w=1.1u l=2.2u
Xth cp cn t0 t1 t2 t3 t4 t5 t6 ts vbdac vcc vss thdac
Xof cp cn o0 o1 o2 o3 o4 o5 os vbdac vcc vss trimdac
.ends dacload
bem em 0 v=max(v(vcc)-1.2,0)

* SLICERS
* x1 steps from +64 to +127 in the second run, x2 is read at +127 with trim -63, and the
* others hold the lane's codes at tt.
vstep step 0 0
x1 vbdac vbcas em step step step step step step vdd vdd 0 0 0 0 0 vdd 0 vcc 0 dacload
x2 vbdac vbcas em vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vcc 0 dacload
x3 vbdac vbcas em 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 vcc 0 dacload
x4 vbdac vbcas em 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcc 0 dacload
x5 vbdac vbcas em 0 vdd vdd 0 0 vdd 0 vdd 0 0 0 0 0 vdd 0 vcc 0 dacload
x6 vbdac vbcas em vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 0 vdd 0 0 vcc 0 dacload
x7 vbdac vbcas em 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 vcc 0 dacload
x8 vbdac vbcas em 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcc 0 dacload

.control
set num_threads=1

* FINAL VALUES
op
let thfinal = i(v.x2.vmn)
let trimfinal = i(v.x2.vmp)
let vbdacfinal = v(vbdac)
let vbcasfinal = v(vbcas)
let idacbias = i(vdb)
let casoffset = v(vbcas) - v(xdb.cref)
setplot const
let thfinal = op1.thfinal
let trimfinal = op1.trimfinal
let vbdacfinal = op1.vbdacfinal
let vbcasfinal = op1.vbcasfinal
let idacbias = op1.idacbias
let casoffset = op1.casoffset
let tref = 2e-9
let tpower = 40e-9
let tstep = 2e-9
let tafter = 150e-9
let thsettle = 0
let trimsettle = 0
let thend = 0
let trimend = 0
let vbdacpeak = 0
let vbcaspeak = 0
let summax = 0
let steppeak = 0
let steprecover = 0
let ownsettle = 0

* POWER-UP
tran 5p $&tpower 0 5p
let after = time ge const.tref
let eth = abs(i(v.x2.vmn) / const.thfinal - 1)
let etrim = abs(i(v.x2.vmp) / const.trimfinal - 1)
let const.thsettle = (vecmax(time * (eth gt 0.01)) - const.tref) * 1e9
let const.trimsettle = (vecmax(time * (etrim gt 0.01)) - const.tref) * 1e9
let const.thend = eth[length(time) - 1] * 100
let const.trimend = etrim[length(time) - 1] * 100
let const.vbdacpeak = 100 * (vecmax(v(vbdac) * after) / const.vbdacfinal - 1)
let const.vbcaspeak = 100 * (vecmax(v(vbcas) * after) / const.vbcasfinal - 1)
let sums = vector(4)
let sums[0] = vecmax(v(x1.xth.sum))
let sums[1] = vecmax(v(x1.xof.sum))
let sums[2] = vecmax(v(x2.xth.sum))
let sums[3] = vecmax(v(x2.xof.sum))
let const.summax = vecmax(sums)
setplot const
destroy tran1

* CODE STEP
* from the settled state, slicer x1 goes from +64 to +127 in 50 ps
alter vdd pwl = [ 0 $&vddv 1 $&vddv ]
alter vcc pwl = [ 0 $&vccv 1 $&vccv ]
alter iref pwl = [ 0 100u 1 100u ]
let tedge = tstep + 50e-12
alter vstep pwl = [ 0 0 $&tstep 0 $&tedge $&vddv ]
let tstop = tstep + tafter
tran 20p $&tstop 0 20p
let before = i(v.x2.vmn)[0]
let moved = abs(i(v.x2.vmn) / before - 1)
let const.steppeak = vecmax(moved) * 100
let const.steprecover = (vecmax(time * (moved gt 0.001)) - const.tstep) * 1e9
let own = abs(i(v.x1.vmn) / i(v.x1.vmn)[length(time) - 1] - 1)
let const.ownsettle = (vecmax(time * (own gt 0.01)) - const.tstep) * 1e9
setplot const

* FIGURES
* A DAC current outside 1 % at the end of the power-up stops the run on a measure that
* cannot succeed.
if thend gt 1 or trimend gt 1
  echo "a DAC current is not within 1 % of its final value at the end of the power-up run"
  tran 10p 1n
  meas tran never_settled when v(vbdac)=10
  let x = never_settled
end
echo "vbdac_v = $&vbdacfinal"
echo "vbcas_v = $&vbcasfinal"
let x = casoffset * 1e3
echo "vbcas_from_replica_mv = $&x"
let x = thfinal * 1e6
echo "th_final_ua = $&x"
let x = trimfinal * 1e6
echo "trim_final_ua = $&x"
echo "th_settle_ns = $&thsettle"
echo "trim_settle_ns = $&trimsettle"
echo "th_end_error_pct = $&thend"
echo "trim_end_error_pct = $&trimend"
echo "vbdac_overshoot_pct = $&vbdacpeak"
echo "vbcas_overshoot_pct = $&vbcaspeak"
echo "dac_node_max_v = $&summax"
let x = idacbias * 1e3
echo "dacbias_vcc_ma = $&x"
echo "step_other_peak_pct = $&steppeak"
echo "step_other_recovery_ns = $&steprecover"
echo "step_own_settle_ns = $&ownsettle"
let x = (tpower + tstop) * 1e9
echo "simulated_ns = $&x"
* CPU time of this ngspice process, from /proc
echo "deck_cpu_s = `cut -d ' ' -f 14-15 /proc/${PPID}/stat | sed 's/ / + /' | xargs expr | xargs printf '%03d' | sed 's/..$/.&/'`"
.endc
.end
