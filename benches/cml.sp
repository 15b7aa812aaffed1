* cml: latch clock-to-Q and setup, both dividers from an 8 GHz level-B clock

.param tdata4=440p tdata2=790p

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdiv8 vccd8 0 {vcc}
vdiv4 vccd4 0 {vcc}
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* SOURCE BUFFERS
* a 0.6 mA CML pair fed from 50 ohm gives level A; followers add level B for clocks
.subckt source_a ip in op on vbn vcc vss
xrp vcc op vss rppd w=2u l=3.36u
xrn vcc on vss rppd w=2u l=3.36u
xqp on ip et vss npn13G2 Nx=1
xqn op in et vss npn13G2 Nx=1
xqt et vbn ed vss npn13G2 Nx=6
xrt ed vss vss rppd w=1u l=5.3u m=6
.ends source_a
.subckt source_b ip in op on vbn vcc vss
xa ip in ap an vbn vcc vss source_a
xfp vcc ap op vss npn13G2 Nx=1
xfn vcc an on vss npn13G2 Nx=1
xrp op cp vss rppd w=1u l=7.5u m=6
xsp cp vbn ep vss npn13G2 Nx=6
xrsp ep vss vss rppd w=1u l=5.3u m=6
xrn on cn vss rppd w=1u l=7.5u m=6
xsn cn vbn en vss npn13G2 Nx=6
xrsn en vss vss rppd w=1u l=5.3u m=6
.ends source_b

* CLOCK-PAIR LOAD
* the clock pairs of several latches as one pair of the same current density, collectors at vcc
.subckt clock_load ckp ckn vbn vcc vss nx=8 units=48
xqp vcc ckp et vss npn13G2 Nx={nx}
xqn vcc ckn et vss npn13G2 Nx={nx}
xqt et vbn ed vss npn13G2 Nx=10 m={units/10}
xrt ed vss vss rppd w=1u l=5.3u m={units}
.ends clock_load

* LATCH AT 4 GHZ
* dmx1 latch driving two dmx2 latch inputs and 150 um of wire
vc4p c4xp 0 pulse(1.6 1.9 50p 20p 20p 105p 250p)
vc4n c4xn 0 pulse(1.9 1.6 50p 20p 20p 105p 250p)
rc4p c4xp c4gp 50
rc4n c4xn c4gn 50
xc4 c4gp c4gn c4p c4n vbn vcc 0 source_b
vd4p d4xp 0 pwl(0 1.6 230p 1.6 250p 1.9 '{tdata4}' 1.9 '{tdata4+20p}' 1.6)
vd4n d4xn 0 pwl(0 1.9 230p 1.9 250p 1.6 '{tdata4}' 1.6 '{tdata4+20p}' 1.9)
rd4p d4xp d4gp 50
rd4n d4xn d4gn 50
xd4 d4gp d4gn d4p d4n vbn vcc 0 source_a
xl4 d4p d4n c4p c4n lat4p lat4n vbn vcc 0 cml_latch units=6
xl4a lat4p lat4n c4p c4n l4ap l4an vbn vcc 0 cml_latch units=2
xl4b lat4p lat4n c4n c4p l4bp l4bn vbn vcc 0 cml_latch units=2
xw4p lat4p 0 cparasitic c=15f
xw4n lat4n 0 cparasitic c=15f

* LATCH AT 2 GHZ
* dmx2 input latch driving the next latch of its flip-flop
vc2p c2xp 0 pulse(1.6 1.9 50p 20p 20p 230p 500p)
vc2n c2xn 0 pulse(1.9 1.6 50p 20p 20p 230p 500p)
rc2p c2xp c2gp 50
rc2n c2xn c2gn 50
xc2 c2gp c2gn c2p c2n vbn vcc 0 source_b
vd2p d2xp 0 pwl(0 1.6 380p 1.6 400p 1.9 '{tdata2}' 1.9 '{tdata2+20p}' 1.6)
vd2n d2xn 0 pwl(0 1.9 380p 1.9 400p 1.6 '{tdata2}' 1.6 '{tdata2+20p}' 1.9)
rd2p d2xp d2gp 50
rd2n d2xn d2gn 50
xd2 d2gp d2gn d2p d2n vbn vcc 0 source_a
xl2 d2p d2n c2p c2n lat2p lat2n vbn vcc 0 cml_latch units=2
xl2a lat2p lat2n c2n c2p l2ap l2an vbn vcc 0 cml_latch units=3

* DIVIDERS
* the 8 GHz clock stands in for clkbuf's divider output, level B with 0.28 V of swing
vc8p c8xp 0 pulse(1.6 1.9 50p 20p 20p 42.5p 125p)
vc8n c8xn 0 pulse(1.9 1.6 50p 20p 20p 42.5p 125p)
rc8p c8xp c8gp 50
rc8n c8xn c8gn 50
xc8 c8gp c8gn cdp cdn vbn vcc 0 source_b
xdiv8 cdp cdn i4p i4n q4ckp q4ckn i4ap i4an vbn vccd8 0 cmldiv units=6 ifollow=6 qfollow=6
xdiv4 q4ckn q4ckp i2p i2n q2p q2n i2ap i2an vbn vccd4 0 cmldiv units=4 ifollow=7 qfollow=1

* DIVIDER LOADS
* 4 GHz: eight dmx1 latches on each phase with 250 um of wire; 2 GHz: the 44 latches of dmx2,
* its clock buffer to c2c and 400 um of wire
xli4 i4p i4n vbn vcc 0 clock_load nx=8 units=48
xlq4 q4ckp q4ckn vbn vcc 0 clock_load nx=8 units=48
xwi4p i4p 0 cparasitic c=25f
xwi4n i4n 0 cparasitic c=25f
xwq4p q4ckp 0 cparasitic c=25f
xwq4n q4ckn 0 cparasitic c=25f
xli2a i2p i2n vbn vcc 0 clock_load nx=10 units=24
xli2b i2p i2n vbn vcc 0 clock_load nx=10 units=24
xli2c i2p i2n vbn vcc 0 clock_load nx=10 units=24
xli2d i2p i2n vbn vcc 0 clock_load nx=10 units=24
xli2e i2p i2n vbn vcc 0 clock_load nx=5 units=13
xwi2p i2p 0 cparasitic c=40f
xwi2n i2n 0 cparasitic c=40f

* the divider loop starts in either state; start it in one
.ic v(i4ap)={vcc} v(i4an)={vcc-0.28} v(i2ap)={vcc} v(i2an)={vcc-0.28}

.control
set num_threads=1

* DIVIDERS AND CLOCK-TO-Q
tran 1p 3n

let ck8 = v(cdp)-v(cdn)
let i4 = v(i4p)-v(i4n)
let q4 = v(q4ckp)-v(q4ckn)
let i2 = v(i2p)-v(i2n)
* Q of the second divider drives nothing, so its quadrature is read at the latch outputs
let q2 = v(xdiv4.lq_p)-v(xdiv4.lq_n)
let i2l = v(i2ap)-v(i2an)
let ck4in = v(q4ckn)-v(q4ckp)

meas tran t8a when ck8=0 rise=1 td=1.5n > /dev/null
meas tran ti4a when i4=0 rise=1 td=1.5n > /dev/null
meas tran ti4f when i4=0 fall=1 td=$&ti4a > /dev/null
meas tran ti4b when i4=0 rise=2 td=1.5n > /dev/null
meas tran ti4c when i4=0 rise=4 td=1.5n > /dev/null
meas tran tq4a when q4=0 rise=1 td=$&ti4a > /dev/null
let tback = ti4a-100p
meas tran tcka when ck8=0 rise=1 td=$&tback > /dev/null
let d8_freq_ghz = 3/(ti4c-ti4a)*1e-9
let d8_duty = (ti4f-ti4a)/(ti4b-ti4a)
let d8_iq_skew_ps = (tq4a-ti4a-(ti4b-ti4a)/4)*1e12
let d8_delay_ps = (ti4a-tcka)*1e12
* levels read in the middle of each half period, clear of the edges
let tmid = ti4a + (ti4b-ti4a)/4
meas tran i4hi find v(i4p) at=$&tmid > /dev/null
let tmid = ti4f + (ti4b-ti4a)/4
meas tran i4lo find v(i4p) at=$&tmid > /dev/null
let d8_swing_mv = (i4hi-i4lo)*1e3
let d8_high_v = i4hi

meas tran ti2a when i2=0 rise=1 td=1.5n > /dev/null
meas tran ti2f when i2=0 fall=1 td=$&ti2a > /dev/null
meas tran ti2b when i2=0 rise=2 td=1.5n > /dev/null
meas tran ti2l when i2l=0 rise=1 td=1.5n > /dev/null
meas tran tq2a when q2=0 rise=1 td=$&ti2l > /dev/null
let tback = ti2a-200p
meas tran tc4a when ck4in=0 rise=1 td=$&tback > /dev/null
let d4_freq_ghz = 1/(ti2b-ti2a)*1e-9
let d4_duty = (ti2f-ti2a)/(ti2b-ti2a)
let d4_iq_skew_ps = (tq2a-ti2l-(ti2b-ti2a)/4)*1e12
let d4_delay_ps = (ti2a-tc4a)*1e12
let tmid = ti2a + (ti2b-ti2a)/4
meas tran i2hi find v(i2p) at=$&tmid > /dev/null
let tmid = ti2f + (ti2b-ti2a)/4
meas tran i2lo find v(i2p) at=$&tmid > /dev/null
let d4_swing_mv = (i2hi-i2lo)*1e3

* TAIL AND SINK VOLTAGES
let vce_li8 = v(xdiv8.xli.etail)-v(xdiv8.xli.edeg)
let vce_lq8 = v(xdiv8.xlq.etail)-v(xdiv8.xlq.edeg)
let vce_li4 = v(xdiv4.xli.etail)-v(xdiv4.xli.edeg)
let vce_lq4 = v(xdiv4.xlq.etail)-v(xdiv4.xlq.edeg)
let vce_s8ip = v(xdiv8.csip)-v(xdiv8.esip)
let vce_s8in = v(xdiv8.csin)-v(xdiv8.esin)
let vce_s8qp = v(xdiv8.csqp)-v(xdiv8.esqp)
let vce_s8qn = v(xdiv8.csqn)-v(xdiv8.esqn)
let vce_s4ip = v(xdiv4.csip)-v(xdiv4.esip)
let vce_s4in = v(xdiv4.csin)-v(xdiv4.esin)
let vce_f8ip = v(vccd8)-v(i4p)
let vce_f4ip = v(vccd4)-v(i2p)
meas tran m1 min vce_li8 from=1n to=3n > /dev/null
meas tran m2 min vce_lq8 from=1n to=3n > /dev/null
meas tran m3 min vce_li4 from=1n to=3n > /dev/null
meas tran m4 min vce_lq4 from=1n to=3n > /dev/null
meas tran m5 min vce_s8ip from=1n to=3n > /dev/null
meas tran m6 min vce_s8qn from=1n to=3n > /dev/null
meas tran m7 min vce_s4ip from=1n to=3n > /dev/null
let tail_vce_min_v = m1
foreach m m2 m3 m4 m5 m6 m7
  if $m < tail_vce_min_v
    let tail_vce_min_v = $m
  end
end
meas tran x1 max vce_li8 from=1n to=3n > /dev/null
meas tran x2 max vce_lq8 from=1n to=3n > /dev/null
meas tran x3 max vce_s8ip from=1n to=3n > /dev/null
meas tran x4 max vce_s8in from=1n to=3n > /dev/null
meas tran x5 max vce_s8qp from=1n to=3n > /dev/null
meas tran x6 max vce_s4in from=1n to=3n > /dev/null
meas tran x7 max vce_f8ip from=1n to=3n > /dev/null
meas tran x8 max vce_f4ip from=1n to=3n > /dev/null
let vce_max_v = x1
foreach m x2 x3 x4 x5 x6 x7 x8
  if $m > vce_max_v
    let vce_max_v = $m
  end
end

meas tran id8 avg i(vdiv8) from=1.5n to=3n > /dev/null
meas tran id4 avg i(vdiv4) from=1.5n to=3n > /dev/null
let d8_vcc_ma = -id8*1e3
let d4_vcc_ma = -id4*1e3

* latch clock-to-Q: data changed during hold, measured from the opening clock edge
let c4 = v(c4p)-v(c4n)
let o4 = v(lat4p)-v(lat4n)
let c2 = v(c2p)-v(c2n)
let o2 = v(lat2p)-v(lat2n)
meas tran tc4open when c4=0 rise=2 > /dev/null
meas tran to4 when o4=0 rise=1 td=$&tc4open > /dev/null
let latch4_c2q_ps = (to4-tc4open)*1e12
meas tran tc2open when c2=0 rise=2 > /dev/null
meas tran to2 when o2=0 rise=1 td=$&tc2open > /dev/null
let latch2_c2q_ps = (to2-tc2open)*1e12
meas tran tc4close when c4=0 fall=2 > /dev/null
meas tran tc2close when c2=0 fall=2 > /dev/null

echo "d8_freq_ghz = $&d8_freq_ghz"
echo "d8_duty = $&d8_duty"
echo "d8_iq_skew_ps = $&d8_iq_skew_ps"
echo "d8_delay_ps = $&d8_delay_ps"
echo "d8_swing_mv = $&d8_swing_mv"
echo "d8_high_v = $&d8_high_v"
echo "d4_freq_ghz = $&d4_freq_ghz"
echo "d4_duty = $&d4_duty"
echo "d4_iq_skew_ps = $&d4_iq_skew_ps"
echo "d4_delay_ps = $&d4_delay_ps"
echo "d4_swing_mv = $&d4_swing_mv"
echo "tail_vce_min_v = $&tail_vce_min_v"
echo "vce_max_v = $&vce_max_v"
echo "d8_vcc_ma = $&d8_vcc_ma"
echo "d4_vcc_ma = $&d4_vcc_ma"
echo "latch4_c2q_ps = $&latch4_c2q_ps"
echo "latch2_c2q_ps = $&latch2_c2q_ps"

* SETUP SEARCH
* bisection on the data edge before the closing clock edge, the source buffer's delay taken from
* the run before; the new level is captured if it
* holds 100 ps after that edge. lo never captures, hi always does.
setplot const
let ck4close = tran1.tc4close
let ck2close = tran1.tc2close
let lo4 = -60p
let hi4 = 60p
let lo2 = -60p
let hi2 = 60p
let delay4 = 25p
let delay2 = 25p
let round = 0
while round < 10
  let mid4 = (lo4+hi4)/2
  let mid2 = (lo2+hi2)/2
  let src4 = ck4close - mid4 - delay4
  let src2 = ck2close - mid2 - delay2
  alterparam tdata4 = $&src4
  alterparam tdata2 = $&src2
  reset
  tran 1p 1n
  let d4 = v(d4p)-v(d4n)
  let d2 = v(d2p)-v(d2n)
  let o4 = v(lat4p)-v(lat4n)
  let o2 = v(lat2p)-v(lat2n)
  meas tran td4 when d4=0 fall=1 td=300p > /dev/null
  meas tran td2 when d2=0 fall=1 td=600p > /dev/null
  let at4 = const.ck4close + 100p
  let at2 = const.ck2close + 100p
  meas tran h4 find o4 at=$&at4 > /dev/null
  meas tran h2 find o2 at=$&at2 > /dev/null
  setplot const
  let offset4 = ck4close - tran.td4
  let offset2 = ck2close - tran.td2
  let delay4 = tran.td4 - src4
  let delay2 = tran.td2 - src2
  if tran.h4 < 0
    let hi4 = offset4
  else
    let lo4 = offset4
  end
  if tran.h2 < 0
    let hi2 = offset2
  else
    let lo2 = offset2
  end
  let round = round + 1
end
let latch4_setup_ps = (lo4+hi4)/2*1e12
let latch2_setup_ps = (lo2+hi2)/2*1e12
echo "latch4_setup_ps = $&latch4_setup_ps"
echo "latch2_setup_ps = $&latch2_setup_ps"
.endc
.end
