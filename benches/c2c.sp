c2c: one converter on data and one on the clock, level-A drivers, 2 Gb/s

* SUPPLIES AND BIAS
* Each converter has its own supply sources, so that its currents can be read apart.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}
vccc vccc 0 {vcc}
vddc vddc 0 {vdd}
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* CML SOURCE
* Level-A driver standing in for dmx2: 300 uA tail, 910 ohm loads.
.subckt cmlsrc ip in op on vbn vcc vss
XQ1 on ip e vss npn13G2 Nx=2
XQ2 op in e vss npn13G2 Nx=2
XQt e vbn et vss npn13G2 Nx=3
XRt et vss vss rppd w=1u l=5.3u m=3
XRp vcc op vss rppd w=2u l=7u
XRn vcc on vss rppd w=2u l=7u
.ends cmlsrc

* 1:8 INPUT
* First two stages of a 1:8 input buffer, with the gate load of the third.
.subckt pin a vdd vss
XN1 b a vss vss sg13_lv_nmos w=0.7u l=0.13u
XP1 b a vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XN2 c b vss vss sg13_lv_nmos w=0.7u l=0.13u
XP2 c b vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNg vss b vss vss sg13_lv_nmos w=2.5u l=0.13u
XPg vdd b vdd vdd sg13_lv_pmos w=5u l=0.13u
XNh vss c vss vss sg13_lv_nmos w=3.2u l=0.13u
XPh vdd c vdd vdd sg13_lv_pmos w=6.4u l=0.13u
.ends pin

* SOURCES
* 50 ohm PWL sources, 0.4 V swing around vcc - 0.25 V and 40 ps edges. Data is a PRBS7
* stretch of 30 bits from 0.5 ns; the clock is 2 GHz from 0.5 ns.
vdp sdp vcc pwl(
+ 0p -0.05 980p -0.05 1020p -0.45 2480p -0.45 2520p -0.05 4480p -0.05
+ 4520p -0.45 5480p -0.45 5520p -0.05 5980p -0.05 6020p -0.45 7480p -0.45
+ 7520p -0.05 7980p -0.05 8020p -0.45 8480p -0.45 8520p -0.05 9480p -0.05
+ 9520p -0.45 10480p -0.45 10520p -0.05 11980p -0.05 12020p -0.45 12480p -0.45
+ 12520p -0.05 12980p -0.05 13020p -0.45 13480p -0.45 13520p -0.05 13980p -0.05
+ 14020p -0.45 14980p -0.45 15020p -0.05 )
vdn sdn vcc pwl(
+ 0p -0.45 980p -0.45 1020p -0.05 2480p -0.05 2520p -0.45 4480p -0.45
+ 4520p -0.05 5480p -0.05 5520p -0.45 5980p -0.45 6020p -0.05 7480p -0.05
+ 7520p -0.45 7980p -0.45 8020p -0.05 8480p -0.05 8520p -0.45 9480p -0.45
+ 9520p -0.05 10480p -0.05 10520p -0.45 11980p -0.45 12020p -0.05 12480p -0.05
+ 12520p -0.45 12980p -0.45 13020p -0.05 13480p -0.05 13520p -0.45 13980p -0.45
+ 14020p -0.05 14980p -0.05 15020p -0.45 )
vcp scp vcc pwl(
+ 0p -0.45 480p -0.45 520p -0.05 730p -0.05 770p -0.45 980p -0.45
+ 1020p -0.05 1230p -0.05 1270p -0.45 1480p -0.45 1520p -0.05 1730p -0.05
+ 1770p -0.45 1980p -0.45 2020p -0.05 2230p -0.05 2270p -0.45 2480p -0.45
+ 2520p -0.05 2730p -0.05 2770p -0.45 2980p -0.45 3020p -0.05 3230p -0.05
+ 3270p -0.45 3480p -0.45 3520p -0.05 3730p -0.05 3770p -0.45 3980p -0.45
+ 4020p -0.05 4230p -0.05 4270p -0.45 4480p -0.45 4520p -0.05 4730p -0.05
+ 4770p -0.45 4980p -0.45 5020p -0.05 5230p -0.05 5270p -0.45 5480p -0.45
+ 5520p -0.05 5730p -0.05 5770p -0.45 5980p -0.45 6020p -0.05 6230p -0.05
+ 6270p -0.45 6480p -0.45 6520p -0.05 6730p -0.05 6770p -0.45 6980p -0.45
+ 7020p -0.05 7230p -0.05 7270p -0.45 7480p -0.45 7520p -0.05 7730p -0.05
+ 7770p -0.45 7980p -0.45 8020p -0.05 8230p -0.05 8270p -0.45 8480p -0.45
+ 8520p -0.05 8730p -0.05 8770p -0.45 8980p -0.45 9020p -0.05 9230p -0.05
+ 9270p -0.45 9480p -0.45 9520p -0.05 9730p -0.05 9770p -0.45 9980p -0.45
+ 10020p -0.05 10230p -0.05 10270p -0.45 10480p -0.45 10520p -0.05 10730p -0.05
+ 10770p -0.45 10980p -0.45 11020p -0.05 11230p -0.05 11270p -0.45 11480p -0.45
+ 11520p -0.05 11730p -0.05 11770p -0.45 11980p -0.45 12020p -0.05 12230p -0.05
+ 12270p -0.45 12480p -0.45 12520p -0.05 12730p -0.05 12770p -0.45 12980p -0.45
+ 13020p -0.05 13230p -0.05 13270p -0.45 13480p -0.45 13520p -0.05 13730p -0.05
+ 13770p -0.45 13980p -0.45 14020p -0.05 14230p -0.05 14270p -0.45 14480p -0.45
+ 14520p -0.05 14730p -0.05 14770p -0.45 14980p -0.45 15020p -0.05 15230p -0.05
+ 15270p -0.45 )
vcn scn vcc pwl(
+ 0p -0.05 480p -0.05 520p -0.45 730p -0.45 770p -0.05 980p -0.05
+ 1020p -0.45 1230p -0.45 1270p -0.05 1480p -0.05 1520p -0.45 1730p -0.45
+ 1770p -0.05 1980p -0.05 2020p -0.45 2230p -0.45 2270p -0.05 2480p -0.05
+ 2520p -0.45 2730p -0.45 2770p -0.05 2980p -0.05 3020p -0.45 3230p -0.45
+ 3270p -0.05 3480p -0.05 3520p -0.45 3730p -0.45 3770p -0.05 3980p -0.05
+ 4020p -0.45 4230p -0.45 4270p -0.05 4480p -0.05 4520p -0.45 4730p -0.45
+ 4770p -0.05 4980p -0.05 5020p -0.45 5230p -0.45 5270p -0.05 5480p -0.05
+ 5520p -0.45 5730p -0.45 5770p -0.05 5980p -0.05 6020p -0.45 6230p -0.45
+ 6270p -0.05 6480p -0.05 6520p -0.45 6730p -0.45 6770p -0.05 6980p -0.05
+ 7020p -0.45 7230p -0.45 7270p -0.05 7480p -0.05 7520p -0.45 7730p -0.45
+ 7770p -0.05 7980p -0.05 8020p -0.45 8230p -0.45 8270p -0.05 8480p -0.05
+ 8520p -0.45 8730p -0.45 8770p -0.05 8980p -0.05 9020p -0.45 9230p -0.45
+ 9270p -0.05 9480p -0.05 9520p -0.45 9730p -0.45 9770p -0.05 9980p -0.05
+ 10020p -0.45 10230p -0.45 10270p -0.05 10480p -0.05 10520p -0.45 10730p -0.45
+ 10770p -0.05 10980p -0.05 11020p -0.45 11230p -0.45 11270p -0.05 11480p -0.05
+ 11520p -0.45 11730p -0.45 11770p -0.05 11980p -0.05 12020p -0.45 12230p -0.45
+ 12270p -0.05 12480p -0.05 12520p -0.45 12730p -0.45 12770p -0.05 12980p -0.05
+ 13020p -0.45 13230p -0.45 13270p -0.05 13480p -0.05 13520p -0.45 13730p -0.45
+ 13770p -0.05 13980p -0.05 14020p -0.45 14230p -0.45 14270p -0.05 14480p -0.05
+ 14520p -0.45 14730p -0.45 14770p -0.05 14980p -0.05 15020p -0.45 15230p -0.45
+ 15270p -0.05 )
rdp sdp bdp 50
rdn sdn bdn 50
rcp scp bcp 50
rcn scn bcn 50
xsd bdp bdn lap lan vbn vcc 0 cmlsrc
xsc bcp bcn lcp lcn vbn vcc 0 cmlsrc

* CONVERTERS AND LOADS
xcd lap lan od vbn vccd vddd 0 c2c
xcc lcp lcn oc vbn vccc vddc 0 c2c
xwd od 0 cparasitic c=40f                 ; 200 um
xwc oc 0 cparasitic c=40f
xpd od vdd 0 pin
xpc oc vdd 0 pin

.control
set num_threads=1
tran 5p 15.5n
let vh = 0.5*mean(v(vdd))
let v1 = 0.1*mean(v(vdd))
let v9 = 0.9*mean(v(vdd))
let vid = v(lap) - v(lan)
let vic = v(lcp) - v(lcn)

* DATA DELAYS
* Every data edge after the first two, 8 rising and 8 falling in all.
let dsum_r = 0
let dsum_f = 0
let dmin = 1
let dmax = 0
let nr = 0
let nf = 0
let k = 2
while k le 8
  meas tran tx trig vid val=0 rise=$&k targ v(od) val=$&vh rise=$&k
  let dsum_r = dsum_r + tx
  let nr = nr + 1
  if tx lt dmin
    let dmin = tx
  end
  if tx gt dmax
    let dmax = tx
  end
  let k = k + 1
end
let k = 2
while k le 8
  meas tran tx trig vid val=0 fall=$&k targ v(od) val=$&vh fall=$&k
  let dsum_f = dsum_f + tx
  let nf = nf + 1
  if tx lt dmin
    let dmin = tx
  end
  if tx gt dmax
    let dmax = tx
  end
  let k = k + 1
end
let delay_rise_ps = 1e12*dsum_r/nr
let delay_fall_ps = 1e12*dsum_f/nf
let data_jitter_ps = 1e12*(dmax - dmin)
meas tran trd trig v(od) val=$&v1 rise=4 targ v(od) val=$&v9 rise=4
meas tran tfd trig v(od) val=$&v9 fall=4 targ v(od) val=$&v1 fall=4
let rise_ps = 1e12*trd
let fall_ps = 1e12*tfd

* CLOCK
* Twenty cycles from 5 ns; the high time less half the period is the duty-cycle error.
meas tran tc0 when v(oc)=$&vh rise=1 td=5n
meas tran tc20 when v(oc)=$&vh rise=21 td=5n
meas tran ocavg avg v(oc) from=$&tc0 to=$&tc20
let period = (tc20 - tc0)/20
let duty = ocavg/mean(v(vdd))
let clock_dcd_ps = 1e12*(duty - 0.5)*period
let clock_duty_pct = 100*duty
meas tran tcr trig vic val=0 rise=12 targ v(oc) val=$&vh rise=12
meas tran tcf trig vic val=0 fall=12 targ v(oc) val=$&vh fall=12
let clock_delay_rise_ps = 1e12*tcr
let clock_delay_fall_ps = 1e12*tcf

* CURRENTS
* From 5 ns to 15 ns, over the data stretch and twenty clock cycles.
meas tran iddd avg i(vddd) from=5n to=15n
meas tran iccd avg i(vccd) from=5n to=15n
meas tran iddc avg i(vddc) from=5n to=15n
meas tran iccc avg i(vccc) from=5n to=15n
let data_ivdd_ua = -1e6*iddd
let data_ivcc_ua = -1e6*iccd
let clock_ivdd_ua = -1e6*iddc
let clock_ivcc_ua = -1e6*iccc
let data_power_mw = -1e3*(iddd*mean(v(vdd)) + iccd*mean(v(vcc)))
let clock_power_mw = -1e3*(iddc*mean(v(vdd)) + iccc*mean(v(vcc)))

* DEVICE VOLTAGES
* Thin-oxide nodes of both converters: the spread from the lowest to the highest value
* bounds every terminal pair. The HBT Vce is the follower's, the largest in the cell.
let vhi = 0
let vlo = 0
foreach nd xcd.ap xcd.an xcd.cs xcd.da xcd.db xcd.xa xcd.xb xcd.ya xcd.yb xcd.za xcd.zb xcd.pbias xcd.nbias od xcc.ap xcc.an xcc.cs xcc.xa xcc.xb xcc.za xcc.zb oc vddd
  meas tran nmax max v($nd)
  meas tran nmin min v($nd)
  if nmax gt vhi
    let vhi = nmax
  end
  if nmin lt vlo
    let vlo = nmin
  end
end
let mos_vmax_v = vhi - vlo
let vcep = v(vccd) - v(xcd.ep)
let vcen = v(vccd) - v(xcd.en)
meas tran vce1 max vcep
meas tran vce2 max vcen
let hbt_vce_max_v = vce1
if vce2 gt vce1
  let hbt_vce_max_v = vce2
end

echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "data_jitter_ps = $&data_jitter_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "clock_delay_rise_ps = $&clock_delay_rise_ps"
echo "clock_delay_fall_ps = $&clock_delay_fall_ps"
echo "clock_dcd_ps = $&clock_dcd_ps"
echo "clock_duty_pct = $&clock_duty_pct"
echo "data_ivdd_ua = $&data_ivdd_ua"
echo "data_ivcc_ua = $&data_ivcc_ua"
echo "clock_ivdd_ua = $&clock_ivdd_ua"
echo "clock_ivcc_ua = $&clock_ivcc_ua"
echo "data_power_mw = $&data_power_mw"
echo "clock_power_mw = $&clock_power_mw"
echo "mos_vmax_v = $&mos_vmax_v"
echo "hbt_vce_max_v = $&hbt_vce_max_v"

* SUPPLY AND BIAS STATES
* Operating points of the data converter with the bias off (iref at zero, so both inputs
* sit at vcc), then with vdd off, then with vcc off. The figure is again the spread over
* the thin-oxide nodes.
let vddv = mean(v(vdd))
set vddval = "$&vddv"
alter iref dc=0
op
let vhi = 0
let vlo = 0
foreach nd xcd.ap xcd.an xcd.cs xcd.da xcd.db xcd.xa xcd.xb xcd.za xcd.zb xcd.pbias xcd.nbias od vddd
  if v($nd) gt vhi
    let vhi = v($nd)
  end
  if v($nd) lt vlo
    let vlo = v($nd)
  end
end
let nobias_mos_vmax_v = vhi - vlo
echo "nobias_mos_vmax_v = $&nobias_mos_vmax_v"
alter iref dc=100u
alter vdd dc=0
alter vddd dc=0
op
let vhi = 0
let vlo = 0
foreach nd xcd.ap xcd.an xcd.cs xcd.da xcd.db xcd.xa xcd.xb xcd.za xcd.zb xcd.pbias xcd.nbias od vddd
  if v($nd) gt vhi
    let vhi = v($nd)
  end
  if v($nd) lt vlo
    let vlo = v($nd)
  end
end
let vdd_off_mos_vmax_v = vhi - vlo
echo "vdd_off_mos_vmax_v = $&vdd_off_mos_vmax_v"
alter vdd dc=$vddval
alter vddd dc=$vddval
alter vcc dc=0
alter vccd dc=0
op
let vhi = 0
let vlo = 0
foreach nd xcd.ap xcd.an xcd.cs xcd.da xcd.db xcd.xa xcd.xb xcd.za xcd.zb xcd.pbias xcd.nbias od vddd
  if v($nd) gt vhi
    let vhi = v($nd)
  end
  if v($nd) lt vlo
    let vlo = v($nd)
  end
end
let vcc_off_mos_vmax_v = vhi - vlo
echo "vcc_off_mos_vmax_v = $&vcc_off_mos_vmax_v"
.endc
.end
