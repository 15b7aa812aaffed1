* gray: thermometer-to-Gray decoder, every input code and its delay

* BIAS
xbias iref vbn ibdac ibpi vcc 0 bias
vcc vcc 0 {vcc}
vdut vccd 0 {vcc}
iref vcc iref 100u
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* SOURCE BUFFER
* stands in for a slicer's slave latch: 0.6 mA CML pair fed from 50 ohm
.subckt source_a ip in op on vbn vcc vss
xrp vcc op vss rppd w=2u l=3.36u
xrn vcc on vss rppd w=2u l=3.36u
xqp on ip et vss npn13G2 Nx=1
xqn op in et vss npn13G2 Nx=1
xqt et vbn ed vss npn13G2 Nx=6
xrt ed vss vss rppd w=1u l=5.3u m=6
.ends source_a

* DMX1 INPUT LOAD
* each output drives one latch that tracks and one that holds, as in a 1:2 of dmx1
vclk clk 0 1.6
vclkb clkb 0 1.3

* THERMOMETER CODES
* 000 100 110 111 110 010 011 001 101 001 000, a new code every 200 ps from 150 ps, written t1 t2 t3
vt1p s1p 0 pwl(0p 1.6 350p 1.6 370p 1.9 1150p 1.9 1170p 1.6 1750p 1.6 1770p 1.9 1950p 1.9 1970p 1.6)
vt1n s1n 0 pwl(0p 1.9 350p 1.9 370p 1.6 1150p 1.6 1170p 1.9 1750p 1.9 1770p 1.6 1950p 1.6 1970p 1.9)
rt1p s1p g1p 50
rt1n s1n g1n 50
xsrc1 g1p g1n t1p t1n vbn vcc 0 source_a
vt2p s2p 0 pwl(0p 1.6 550p 1.6 570p 1.9 1550p 1.9 1570p 1.6)
vt2n s2n 0 pwl(0p 1.9 550p 1.9 570p 1.6 1550p 1.6 1570p 1.9)
rt2p s2p g2p 50
rt2n s2n g2n 50
xsrc2 g2p g2n t2p t2n vbn vcc 0 source_a
vt3p s3p 0 pwl(0p 1.6 750p 1.6 770p 1.9 950p 1.9 970p 1.6 1350p 1.6 1370p 1.9 2150p 1.9 2170p 1.6)
vt3n s3n 0 pwl(0p 1.9 750p 1.9 770p 1.6 950p 1.6 970p 1.9 1350p 1.9 1370p 1.6 2150p 1.6 2170p 1.9)
rt3p s3p g3p 50
rt3n s3n g3n 50
xsrc3 g3p g3n t3p t3n vbn vcc 0 source_a

* DECODER
xdut t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn vbn vccd 0 gray
xlm1 msbp msbn clk clkb lm1p lm1n vbn vcc 0 cml_latch units=6
xlm2 msbp msbn clkb clk lm2p lm2n vbn vcc 0 cml_latch units=6
xll1 lsbp lsbn clk clkb ll1p ll1n vbn vcc 0 cml_latch units=6
xll2 lsbp lsbn clkb clk ll2p ll2n vbn vcc 0 cml_latch units=6

.control
set num_threads=1
tran 1p 2.4n

* CODE CHECK
* read both outputs 150 ps into every code
let msb = v(msbp)-v(msbn)
let lsb = v(lsbp)-v(lsbn)
* every check starts as wrong and only a measured correct level clears it
let wrong = 22
meas tran m0 find msb at=300p > /dev/null
meas tran l0 find lsb at=300p > /dev/null
if m0 < -0.1
  let wrong = wrong - 1
end
if l0 < -0.1
  let wrong = wrong - 1
end
meas tran m1 find msb at=500p > /dev/null
meas tran l1 find lsb at=500p > /dev/null
if m1 < -0.1
  let wrong = wrong - 1
end
if l1 > 0.1
  let wrong = wrong - 1
end
meas tran m2 find msb at=700p > /dev/null
meas tran l2 find lsb at=700p > /dev/null
if m2 > 0.1
  let wrong = wrong - 1
end
if l2 > 0.1
  let wrong = wrong - 1
end
meas tran m3 find msb at=900p > /dev/null
meas tran l3 find lsb at=900p > /dev/null
if m3 > 0.1
  let wrong = wrong - 1
end
if l3 < -0.1
  let wrong = wrong - 1
end
meas tran m4 find msb at=1100p > /dev/null
meas tran l4 find lsb at=1100p > /dev/null
if m4 > 0.1
  let wrong = wrong - 1
end
if l4 > 0.1
  let wrong = wrong - 1
end
meas tran m5 find msb at=1300p > /dev/null
meas tran l5 find lsb at=1300p > /dev/null
if m5 > 0.1
  let wrong = wrong - 1
end
if l5 < -0.1
  let wrong = wrong - 1
end
meas tran m6 find msb at=1500p > /dev/null
meas tran l6 find lsb at=1500p > /dev/null
if m6 > 0.1
  let wrong = wrong - 1
end
if l6 > 0.1
  let wrong = wrong - 1
end
meas tran m7 find msb at=1700p > /dev/null
meas tran l7 find lsb at=1700p > /dev/null
if m7 < -0.1
  let wrong = wrong - 1
end
if l7 > 0.1
  let wrong = wrong - 1
end
meas tran m8 find msb at=1900p > /dev/null
meas tran l8 find lsb at=1900p > /dev/null
if m8 < -0.1
  let wrong = wrong - 1
end
if l8 < -0.1
  let wrong = wrong - 1
end
meas tran m9 find msb at=2100p > /dev/null
meas tran l9 find lsb at=2100p > /dev/null
if m9 < -0.1
  let wrong = wrong - 1
end
if l9 > 0.1
  let wrong = wrong - 1
end
meas tran m10 find msb at=2300p > /dev/null
meas tran l10 find lsb at=2300p > /dev/null
if m10 < -0.1
  let wrong = wrong - 1
end
if l10 < -0.1
  let wrong = wrong - 1
end
let checked = 22

* DELAYS
* from the crossing of the input that changed to the crossing of the output that follows it
meas tran i1 when v(t1p)=v(t1n) cross=1 td=345p > /dev/null
meas tran o1 when v(lsbp)=v(lsbn) cross=1 td=345p > /dev/null
meas tran i2 when v(t2p)=v(t2n) cross=1 td=545p > /dev/null
meas tran o2 when v(msbp)=v(msbn) cross=1 td=545p > /dev/null
meas tran i3 when v(t3p)=v(t3n) cross=1 td=745p > /dev/null
meas tran o3 when v(lsbp)=v(lsbn) cross=1 td=745p > /dev/null
meas tran i4 when v(t3p)=v(t3n) cross=1 td=945p > /dev/null
meas tran o4 when v(lsbp)=v(lsbn) cross=1 td=945p > /dev/null
meas tran i5 when v(t1p)=v(t1n) cross=1 td=1145p > /dev/null
meas tran o5 when v(lsbp)=v(lsbn) cross=1 td=1145p > /dev/null
meas tran i6 when v(t3p)=v(t3n) cross=1 td=1345p > /dev/null
meas tran o6 when v(lsbp)=v(lsbn) cross=1 td=1345p > /dev/null
meas tran i7 when v(t2p)=v(t2n) cross=1 td=1545p > /dev/null
meas tran o7 when v(msbp)=v(msbn) cross=1 td=1545p > /dev/null
meas tran i8 when v(t1p)=v(t1n) cross=1 td=1745p > /dev/null
meas tran o8 when v(lsbp)=v(lsbn) cross=1 td=1745p > /dev/null
meas tran i9 when v(t1p)=v(t1n) cross=1 td=1945p > /dev/null
meas tran o9 when v(lsbp)=v(lsbn) cross=1 td=1945p > /dev/null
meas tran i10 when v(t3p)=v(t3n) cross=1 td=2145p > /dev/null
meas tran o10 when v(lsbp)=v(lsbn) cross=1 td=2145p > /dev/null


let msb_delay = (o2-i2)*1e12
if (o7-i7)*1e12 > msb_delay
  let msb_delay = (o7-i7)*1e12
end
let lsb_delay = (o1-i1)*1e12
if (o3-i3)*1e12 > lsb_delay
  let lsb_delay = (o3-i3)*1e12
end
if (o4-i4)*1e12 > lsb_delay
  let lsb_delay = (o4-i4)*1e12
end
if (o5-i5)*1e12 > lsb_delay
  let lsb_delay = (o5-i5)*1e12
end
if (o6-i6)*1e12 > lsb_delay
  let lsb_delay = (o6-i6)*1e12
end
if (o8-i8)*1e12 > lsb_delay
  let lsb_delay = (o8-i8)*1e12
end
if (o9-i9)*1e12 > lsb_delay
  let lsb_delay = (o9-i9)*1e12
end
if (o10-i10)*1e12 > lsb_delay
  let lsb_delay = (o10-i10)*1e12
end
let delay = msb_delay
if lsb_delay > delay
  let delay = lsb_delay
end

* SUPPLY
meas tran icc avg i(vdut) from=200p to=2.3n > /dev/null
let icc_ma = -icc*1e3

echo "wrong_outputs = $&wrong"
echo "outputs_checked = $&checked"
echo "delay_ps = $&delay"
echo "msb_delay_ps = $&msb_delay"
echo "lsb_delay_ps = $&lsb_delay"
echo "vcc_ma = $&icc_ma"
.endc
.end
