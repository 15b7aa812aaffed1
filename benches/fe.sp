* fe: transient of pad, termination and both CTLE stages with PAM4 from the bench transmitter
* First through the lane's channel at the CTLE code chosen on the pulse responses, for the level
* at the slicer input; then without a channel at the highest peaking code, for headroom, device
* voltages and linearity. Levels are taken near the end of holds of six symbols. Both runs
* follow one power-up from zero supplies.

* SUPPLIES AND BIAS
* The lane's power-up: vdd, then vcc, then the reference, in one transient with uic. With the
* slicer load no operating point of this deck converges at ss_hot
* (doc/failures/frontend-slicer-load-op.rst).
vdd vdd 0 pwl(0 0 0.5n {vdd})
vcc vcc 0 pwl(0 0 0.5n 0 1.5n {vcc})
iref vcc iref pwl(0 0 1.5n 0 2n 100u)
rref vcc iref 10meg

* FRONT END AND SLICER LOAD
* termination at code 5, the code rl finds at tt
.include $ROOT/benches/include/frontend.spice
rpi vcc ibpi 2k                                 ; stands in for the interpolator
vt0 t0 vdd 0
vt1 t1 0 0
vt2 t2 vdd 0
vt3 t3 0 0
vcal cal 0 0
vthv thv vdd 0                                ; the threshold codes of frontend.spice

* SUPPLY CURRENTS
* Only this bench reads them. Zero-volt sources in these supply lines sent the operating point
* of ctle at ss_hot from dynamic gmin stepping into a failure, so they are added here alone.
.probe i(xterm,7) i(xctle1,10) i(xctle2,11)

* CODE AND TIMING
* code is the CTLE code chosen for the corner on its pulse responses, 5 at tt and ff_cold and
* 4 at both slow corners, which share vcc. sample is its main cursor's time after the launch
* at the bank A slicer input (pulse: 1350 ps at tt and at ff_cold at code 5, 1358 ps
* at ss_hot and 1356 ps at ss_cold at code 4).
* The channel is switched out at switch, and the direct run starts 8.6 ns later, because the
* CTLE code level shifters take up to 8 ns to turn a switch on at ss_hot
* (doc/failures/frontend-code-settling.rst). Its symbols meet the slicer clock at mid-symbol
* at the pads.
.include $ROOT/benches/include/link.spice
.param code={vcc < 2.45 ? 4 : 5}
.param sample={vcc < 2.45 ? 1.357n : 1.351n}
.param switch={launch + 6.4n}
.param direct={launch + 15n + (sample - 43.75p) - 62.5p*floor((sample - 43.75p)/62.5p)}
.csparam launch={launch}
.csparam sample={sample}
.csparam direct={direct}

* CHANNEL RUN
* 800 mVppd at a matched load, holds of six symbols and a stretch of one-symbol toggles
vtxp txp tapl pwl(0.00p 0.0000 100.00p 0.0000 125.00p -0.4000 475.00p -0.4000 500.00p -0.1333
+ 850.00p -0.1333 875.00p 0.1333 1225.00p 0.1333 1250.00p 0.4000 1600.00p 0.4000 1625.00p
+ -0.4000 1975.00p -0.4000 2000.00p 0.4000 2350.00p 0.4000 2375.00p -0.4000 2412.50p -0.4000
+ 2437.50p 0.4000 2475.00p 0.4000 2500.00p -0.4000 2537.50p -0.4000 2562.50p 0.4000 2600.00p
+ 0.4000 2625.00p -0.1333 2662.50p -0.1333 2687.50p 0.1333 2725.00p 0.1333 2750.00p -0.4000
+ 2787.50p -0.4000 2812.50p 0.4000 2850.00p 0.4000 2875.00p 0.1333 2912.50p 0.1333 2937.50p
+ -0.1333 2975.00p -0.1333 3000.00p 0.1333 3350.00p 0.1333 3375.00p -0.1333 3725.00p -0.1333
+ 3750.00p -0.4000 4100.00p -0.4000 4125.00p 0.4000 4537.50p 0.4000 4562.50p 0.0000 4600.00p
+ 0.0000) td={launch - 100p}
vtxn txn tapl pwl(0.00p 0.0000 100.00p 0.0000 125.00p 0.4000 475.00p 0.4000 500.00p 0.1333
+ 850.00p 0.1333 875.00p -0.1333 1225.00p -0.1333 1250.00p -0.4000 1600.00p -0.4000 1625.00p
+ 0.4000 1975.00p 0.4000 2000.00p -0.4000 2350.00p -0.4000 2375.00p 0.4000 2412.50p 0.4000
+ 2437.50p -0.4000 2475.00p -0.4000 2500.00p 0.4000 2537.50p 0.4000 2562.50p -0.4000 2600.00p
+ -0.4000 2625.00p 0.1333 2662.50p 0.1333 2687.50p -0.1333 2725.00p -0.1333 2750.00p 0.4000
+ 2787.50p 0.4000 2812.50p -0.4000 2850.00p -0.4000 2875.00p -0.1333 2912.50p -0.1333 2937.50p
+ 0.1333 2975.00p 0.1333 3000.00p -0.1333 3350.00p -0.1333 3375.00p 0.1333 3725.00p 0.1333
+ 3750.00p 0.4000 4100.00p 0.4000 4125.00p -0.4000 4537.50p -0.4000 4562.50p 0.0000 4600.00p
+ 0.0000) td={launch - 100p}

* DIRECT RUN
* the same pattern from the bench transmitter straight to the pads
xtxd tdp tdn dxp dxn 0 tx
vtdp tdp tapl pwl(0.00p 0.0000 100.00p 0.0000 125.00p -0.4000 475.00p -0.4000 500.00p -0.1333
+ 850.00p -0.1333 875.00p 0.1333 1225.00p 0.1333 1250.00p 0.4000 1600.00p 0.4000 1625.00p
+ -0.4000 1975.00p -0.4000 2000.00p 0.4000 2350.00p 0.4000 2375.00p -0.4000 2412.50p -0.4000
+ 2437.50p 0.4000 2475.00p 0.4000 2500.00p -0.4000 2537.50p -0.4000 2562.50p 0.4000 2600.00p
+ 0.4000 2625.00p -0.1333 2662.50p -0.1333 2687.50p 0.1333 2725.00p 0.1333 2750.00p -0.4000
+ 2787.50p -0.4000 2812.50p 0.4000 2850.00p 0.4000 2875.00p 0.1333 2912.50p 0.1333 2937.50p
+ -0.1333 2975.00p -0.1333 3000.00p 0.1333 3350.00p 0.1333 3375.00p -0.1333 3725.00p -0.1333
+ 3750.00p -0.4000 4100.00p -0.4000 4125.00p 0.4000 4537.50p 0.4000 4562.50p 0.0000 4600.00p
+ 0.0000) td={direct - 100p}
vtdn tdn tapl pwl(0.00p 0.0000 100.00p 0.0000 125.00p 0.4000 475.00p 0.4000 500.00p 0.1333
+ 850.00p 0.1333 875.00p -0.1333 1225.00p -0.1333 1250.00p -0.4000 1600.00p -0.4000 1625.00p
+ 0.4000 1975.00p 0.4000 2000.00p -0.4000 2350.00p -0.4000 2375.00p 0.4000 2412.50p 0.4000
+ 2437.50p -0.4000 2475.00p -0.4000 2500.00p 0.4000 2537.50p 0.4000 2562.50p -0.4000 2600.00p
+ -0.4000 2625.00p 0.1333 2662.50p 0.1333 2687.50p -0.1333 2725.00p -0.1333 2750.00p 0.4000
+ 2787.50p 0.4000 2812.50p -0.4000 2850.00p -0.4000 2875.00p -0.1333 2912.50p -0.1333 2937.50p
+ 0.1333 2975.00p 0.1333 3000.00p -0.1333 3350.00p -0.1333 3375.00p 0.1333 3725.00p 0.1333
+ 3750.00p 0.4000 4100.00p 0.4000 4125.00p -0.4000 4537.50p -0.4000 4562.50p 0.0000 4600.00p
+ 0.0000) td={direct - 100p}

* PATH SWITCH
* The channel is closed until switch and the direct path after it, each as a conductance of
* 100 S that falls to 1 nS. A switch by pwl corners stopped the run at the corner ("timestep
* too small"), so the conductances follow a tanh of time, which sets no breakpoint.
bchp lkp rxp i = v(lkp,rxp)*(50*(1 - tanh((time - {switch})/20p)) + 1e-9)
bchn lkn rxn i = v(lkn,rxn)*(50*(1 - tanh((time - {switch})/20p)) + 1e-9)
bdirp dxp rxp i = v(dxp,rxp)*(50*(1 + tanh((time - {switch})/20p)) + 1e-9)
bdirn dxn rxn i = v(dxn,rxn)*(50*(1 + tanh((time - {switch})/20p)) + 1e-9)

* CTLE CODE
* the chosen code for the channel run, code 7 from just after the switch
veq0 eq0 0 pwl(0 0 0.5n {vdd*(code - 2*floor(code/2))} {switch + 0.1n} {vdd*(code - 2*floor(code/2))} {switch + 0.15n} {vdd})
veq1 eq1 0 pwl(0 0 0.5n {vdd*(floor(code/2) - 2*floor(code/4))} {switch + 0.1n} {vdd*(floor(code/2) - 2*floor(code/4))} {switch + 0.15n} {vdd})
veq2 eq2 0 pwl(0 0 0.5n {vdd*floor(code/4)} {switch + 0.1n} {vdd*floor(code/4)} {switch + 0.15n} {vdd})

* SLICER CLOCK
* clkbuf from 50 ohm a side at the interpolator output level, which follows vcc as it ramps.
* It holds ckp low until 4 ns and then runs at 8 GHz with 20 ps edges. Its input crosses at
* the eye centre of the channel run at the slicer input, launch + sample + n UI, so both
* banks' slicers switch there.
.param ckdelay={4n + (launch + sample - 10p - 4n) - 125p*floor((launch + sample - 10p - 4n)/125p)}
eckc ckc 0 vcc 0 {1 - 0.18/vcc}
vckp ckip ckc pulse(-0.15 0.15 {ckdelay} 20p 20p 42.5p 125p)
vckn ckin ckc pulse(0.15 -0.15 {ckdelay} 20p 20p 42.5p 125p)
rckp ckip pip 50
rckn ckin pin 50

.options klu

.control
set num_threads=1
save v(oap) v(oan) v(obp) v(obn) v(m1p) v(m1n) v(rxp) v(rxn) v(vcc) v(vbdac) v(xterm.ct) v(ckp) v(ckn) v(xae.pap) v(xae.pan)
save v(xctle1.ep) v(xctle1.en) v(xctle1.tp) v(xctle1.tn) v(xctle2.ep) v(xctle2.en) v(xctle2.tp) v(xctle2.tn)
save v(xa1.mid) v(xa1.etp) v(xa1.tm) v(xa1.etm) v(xa1.ts) v(xa1.ets) v(xa2.mid) v(xa2.etp) v(xa2.tm) v(xa2.etm) v(xa2.ts) v(xa2.ets) v(xa3.mid) v(xa3.etp) v(xa3.tm) v(xa3.etm) v(xa3.ts) v(xa3.ets) v(xae.mid) v(xae.etp) v(xae.tm) v(xae.etm) v(xae.ts) v(xae.ets) v(xb1.mid) v(xb1.etp) v(xb1.tm) v(xb1.etm) v(xb1.ts) v(xb1.ets) v(xb2.mid) v(xb2.etp) v(xb2.tm) v(xb2.etm) v(xb2.ts) v(xb2.ets) v(xb3.mid) v(xb3.etp) v(xb3.tm) v(xb3.etm) v(xb3.ts) v(xb3.ets) v(xbe.mid) v(xbe.etp) v(xbe.tm) v(xbe.etm) v(xbe.ts) v(xbe.ets)
save xterm:vcc#branch xctle1:vcc#branch xctle2:vcc#branch i(vdd)
save @d.xpadp.xdup.diodevdd_2kv[id] @d.xpadp.xdup.diodevdd_2kv[capcur] @d.xpadp.xdup.diodevdd_2kv[vd] @d.xpadp.xddn.diodevss_2kv[id] @d.xpadp.xddn.diodevss_2kv[capcur] @d.xpadp.xddn.diodevss_2kv[vd] @d.xpadn.xdup.diodevdd_2kv[id] @d.xpadn.xdup.diodevdd_2kv[capcur] @d.xpadn.xdup.diodevdd_2kv[vd] @d.xpadn.xddn.diodevss_2kv[id] @d.xpadn.xddn.diodevss_2kv[capcur] @d.xpadn.xddn.diodevss_2kv[vd]
let stop = direct + 4.7n
tran 1p $&stop 0 2p uic
linearize
let ui = 62.5p
let wl = (time ge launch)*(time le launch + sample + 4.6n)
let wd = (time ge direct)*(time le direct + 4.6n)
let vout = v(oap) - v(oan)
* mean of vout over symbol k of a run whose symbol 0 is centred at origin
define level(origin, k) mean(vout*(time ge origin + (k - 0.5)*ui)*(time le origin + (k + 0.5)*ui))/mean((time ge origin + (k - 0.5)*ui)*(time le origin + (k + 0.5)*ui))

* CHANNEL RUN, CHOSEN CODE
let tl = launch + sample
let b_m3 = (level(tl, 4) + level(tl, 28) + level(tl, 62))/3
let b_m1 = (level(tl, 10) + level(tl, 56))/2
let b_p1 = (level(tl, 16) + level(tl, 50))/2
let b_p3 = (level(tl, 22) + level(tl, 34) + level(tl, 68))/3
let vmid = (b_p3 + b_m3)/2
let es1 = (b_m1 - vmid)/(b_m3 - vmid)
let es2 = (b_p1 - vmid)/(b_p3 - vmid)
let rlm_b = min(vecmin(3*es1), vecmin(3*es2))
let rlm_b = min(rlm_b, 2 - 3*es1)
let rlm_b = min(rlm_b, 2 - 3*es2)
let outer_b = (b_p3 - b_m3)/2*1e3

* DIRECT RUN, HIGHEST CODE
let td = direct + 43.75p
let a_m3 = (level(td, 4) + level(td, 28) + level(td, 62))/3
let a_m1 = (level(td, 10) + level(td, 56))/2
let a_p1 = (level(td, 16) + level(td, 50))/2
let a_p3 = (level(td, 22) + level(td, 34) + level(td, 68))/3
let vmid = (a_p3 + a_m3)/2
let es1 = (a_m1 - vmid)/(a_m3 - vmid)
let es2 = (a_p1 - vmid)/(a_p3 - vmid)
let rlm_a = min(vecmin(3*es1), vecmin(3*es2))
let rlm_a = min(rlm_a, 2 - 3*es1)
let rlm_a = min(rlm_a, 2 - 3*es2)
let outer_a = (a_p3 - a_m3)/2*1e3
let rlm = min(rlm_a, rlm_b)

* device voltages, pairs and tails of both stages
let vce1 = max(v(m1n) - v(xctle1.ep), v(m1p) - v(xctle1.en))
let vce2 = max(max(v(oan) - v(xctle2.ep), v(oap) - v(xctle2.en)), max(v(obn) - v(xctle2.ep), v(obp) - v(xctle2.en)))
let vcet1 = min(v(xctle1.ep) - v(xctle1.tp), v(xctle1.en) - v(xctle1.tn))
let vcet2 = min(v(xctle2.ep) - v(xctle2.tp), v(xctle2.en) - v(xctle2.tn))
let vcemax_t1 = max(v(xctle1.ep) - v(xctle1.tp), v(xctle1.en) - v(xctle1.tn))
let vcemax_t2 = max(v(xctle2.ep) - v(xctle2.tp), v(xctle2.en) - v(xctle2.tn))
let vbc1 = max(v(rxp) - v(m1n), v(rxn) - v(m1p))
let vbc2 = max(max(v(m1p) - v(oan), v(m1n) - v(oap)), max(v(m1p) - v(obn), v(m1n) - v(obp)))
let ctle1_tail_vce_min = vecmin(vcet1 + 9*(1 - wd))
let ctle2_tail_vce_min = vecmin(vcet2 + 9*(1 - wd))
let ctle1_vce_max = max(vecmax(vce1*wd - 9*(1 - wd)), vecmax(vcemax_t1*wd - 9*(1 - wd)))
let ctle2_vce_max = max(vecmax(vce2*wd - 9*(1 - wd)), vecmax(vcemax_t2*wd - 9*(1 - wd)))
let ctle1_vbc_max = vecmax(vbc1*wd - 9*(1 - wd))
let ctle2_vbc_max = vecmax(vbc2*wd - 9*(1 - wd))
* slicer tails: preamplifier, master and slave of all eight
let vce_tp = vecmin(v(xa1.mid) - v(xa1.etp) + 9*(1 - wd))
let vce_tp = min(vce_tp, vecmin(v(xa2.mid) - v(xa2.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xa3.mid) - v(xa3.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xae.mid) - v(xae.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xb1.mid) - v(xb1.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xb2.mid) - v(xb2.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xb3.mid) - v(xb3.etp) + 9*(1 - wd)))
let vce_tp = min(vce_tp, vecmin(v(xbe.mid) - v(xbe.etp) + 9*(1 - wd)))
let vce_tm = vecmin(v(xa1.tm) - v(xa1.etm) + 9*(1 - wd))
let vce_tm = min(vce_tm, vecmin(v(xa2.tm) - v(xa2.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xa3.tm) - v(xa3.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xae.tm) - v(xae.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xb1.tm) - v(xb1.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xb2.tm) - v(xb2.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xb3.tm) - v(xb3.etm) + 9*(1 - wd)))
let vce_tm = min(vce_tm, vecmin(v(xbe.tm) - v(xbe.etm) + 9*(1 - wd)))
let vce_ts = vecmin(v(xa1.ts) - v(xa1.ets) + 9*(1 - wd))
let vce_ts = min(vce_ts, vecmin(v(xa2.ts) - v(xa2.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xa3.ts) - v(xa3.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xae.ts) - v(xae.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xb1.ts) - v(xb1.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xb2.ts) - v(xb2.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xb3.ts) - v(xb3.ets) + 9*(1 - wd)))
let vce_ts = min(vce_ts, vecmin(v(xbe.ts) - v(xbe.ets) + 9*(1 - wd)))
let ckd = v(ckp) - v(ckn)
let late = (time ge direct + 0.5n)*(time le direct + 4.6n)
let ck_swing = (vecmax(ckd*late) - vecmin(ckd*late))/2
let cm = (v(oap) + v(oan))/2
let full = (time ge direct + 0.2n)*(time le direct + 4.6n)
let cm_a = mean(cm*full)/mean(full)
let vcc_a = mean(v(vcc)*full)/mean(full)
let cm_below_vcc = vcc_a - cm_a
let ivcc = i(xterm:vcc) + i(xctle1:vcc) + i(xctle2:vcc)
let ivcc_ma = mean(ivcc*full)/mean(full)*1e3
let ic1_ma = mean(i(xctle1:vcc)*full)/mean(full)*1e3
let ic2_ma = mean(i(xctle2:vcc)*full)/mean(full)*1e3
let iterm_ma = mean(i(xterm:vcc)*full)/mean(full)*1e3
let ivdd_ua = -mean(i(vdd)*full)/mean(full)*1e6
let vpad = v(rxp) - v(rxn)
let vpad_pp = vecmax(vpad*wd - 9*(1 - wd)) - vecmin(vpad*wd + 9*(1 - wd))
let vbdac_end = v(vbdac)[length(time) - 1]

* START-UP AT THE LAUNCH
* vbdac and the preamplifier current of the error slicer of bank A, which sinks the largest
* DAC current, over the last 0.25 ns before the launch against the end of the run
let before = (time ge launch - 0.25n)*(time le launch)
let last = (time ge stop - 1n)
let vbdac_launch = mean(v(vbdac)*before)/mean(before)
let ipre = 2*v(vcc) - v(xae.pap) - v(xae.pan)
let preamp_error = 100*(mean(ipre*before)/mean(before)/(mean(ipre*last)/mean(last)) - 1)

* ESD, both runs
* conduction current only: the junction capacitance carries several 100 uA on every edge
let runs = wd + wl
let idio = max(max(@d.xpadp.xdup.diodevdd_2kv[id] - @d.xpadp.xdup.diodevdd_2kv[capcur], @d.xpadn.xdup.diodevdd_2kv[id] - @d.xpadn.xdup.diodevdd_2kv[capcur]), max(@d.xpadp.xddn.diodevss_2kv[id] - @d.xpadp.xddn.diodevss_2kv[capcur], @d.xpadn.xddn.diodevss_2kv[id] - @d.xpadn.xddn.diodevss_2kv[capcur]))
let vfd = max(max(@d.xpadp.xdup.diodevdd_2kv[vd], @d.xpadn.xdup.diodevdd_2kv[vd]), max(@d.xpadp.xddn.diodevss_2kv[vd], @d.xpadn.xddn.diodevss_2kv[vd]))
let diode_ua = vecmax(idio*runs - 1*(1 - runs))*1e6
let esd_vf = vecmax(vfd*runs - 9*(1 - runs))

echo "cm_below_vcc_v = $&cm_below_vcc"
echo "outer_mv = $&outer_b"
echo "outer_direct_mv = $&outer_a"
echo "rlm = $&rlm"
echo "rlm_direct = $&rlm_a"
echo "rlm_line = $&rlm_b"
echo "ctle1_tail_vce_min_v = $&ctle1_tail_vce_min"
echo "ctle2_tail_vce_min_v = $&ctle2_tail_vce_min"
echo "ctle1_vbc_max_v = $&ctle1_vbc_max"
echo "ctle2_vbc_max_v = $&ctle2_vbc_max"
echo "ctle1_vce_max_v = $&ctle1_vce_max"
echo "ctle2_vce_max_v = $&ctle2_vce_max"
echo "vcc_ma = $&ivcc_ma"
echo "ctle1_ma = $&ic1_ma"
echo "ctle2_ma = $&ic2_ma"
echo "term_ma = $&iterm_ma"
echo "vdd_ua = $&ivdd_ua"
echo "pad_vpp_direct_v = $&vpad_pp"
echo "diode_ua = $&diode_ua"
echo "esd_forward_max_v = $&esd_vf"
echo "slicer_preamp_tail_vce_min_v = $&vce_tp"
echo "slicer_master_tail_vce_min_v = $&vce_tm"
echo "slicer_slave_tail_vce_min_v = $&vce_ts"
echo "slicer_clock_swing_v = $&ck_swing"
echo "vbdac_launch_v = $&vbdac_launch"
echo "vbdac_end_v = $&vbdac_end"
echo "preamp_current_at_launch_pct = $&preamp_error"
.endc
.end
