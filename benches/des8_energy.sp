des8_energy: eighteen CMOS 1:8s and the shared divide-by-8 at 2 Gb/s, clocked by the ck2 converter

* SUPPLIES AND BIAS
* vdd first, then vcc, then the reference, as in the lane. The clock converter has supplies of
* its own, so that vdd feeds only the 1:8s and the divider.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vcc vcc 0 pwl(0 0 0.5n 0 1.5n {vcc})
vddc vddc 0 pwl(0 0 0.5n {vdd})
vccc vccc 0 pwl(0 0 0.5n 0 1.5n {vcc})
iref vcc iref pwl(0 0 1.5n 0 2n 100u)
xbias iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* CK2 STAGE
* The clock-to-c2c stage of dmx2 with its 20 fF wires, copied from the cell because its 44
* latches are not needed here. It must follow any change to that stage.
.subckt ck2stage ckap ckan ck2p ck2n vbn vcc vss
XRk2p vcc ck2p vss rppd w=2u l={(933-35)/128.5*1u}  ; 0.28 V at 0.3 mA, as in dmx2
XRk2n vcc ck2n vss rppd w=2u l={(933-35)/128.5*1u}
XQk2p ck2n ckan ek2 vss npn13G2 Nx=1
XQk2n ck2p ckap ek2 vss npn13G2 Nx=1
XRk2c ek2 ck2t vss rppd w=1u l=5.5u              ; 1.5 kohm keeps the tail under 1.6 V Vce at ff_cold
XQk2t ck2t vbn dk2 vss npn13G2 Nx=3              ; 0.3 mA from vbn, three units as in dmx2
XRk2t dk2 vss vss rppd w=1u l=5.3u m=3
XWck2p ck2p vss cparasitic c=20f                 ; wire to c2c, estimate as in dmx2
XWck2n ck2n vss cparasitic c=20f
.ends ck2stage

* CLOCK
* Ideal 2 GHz clock at level A (0.28 V under vcc, 30 ps edges), held with ck low until the
* bias is up. ck at the div8 pin rises about 350 ps after each falling edge of ckap at tt.
vckap ckap vcc pwl(
+ 0p 0 4385p 0 4415p -0.28 4635p -0.28
+ 4665p 0 4885p 0 4915p -0.28 5135p -0.28
+ 5165p 0 5385p 0 5415p -0.28 5635p -0.28
+ 5665p 0 5885p 0 5915p -0.28 6135p -0.28
+ 6165p 0 6385p 0 6415p -0.28 6635p -0.28
+ 6665p 0 6885p 0 6915p -0.28 7135p -0.28
+ 7165p 0 7385p 0 7415p -0.28 7635p -0.28
+ 7665p 0 7885p 0 7915p -0.28 8135p -0.28
+ 8165p 0 8385p 0 8415p -0.28 8635p -0.28
+ 8665p 0 8885p 0 8915p -0.28 9135p -0.28
+ 9165p 0 9385p 0 9415p -0.28 9635p -0.28
+ 9665p 0 9885p 0 9915p -0.28 10135p -0.28
+ 10165p 0 10385p 0 10415p -0.28 10635p -0.28
+ 10665p 0 10885p 0 10915p -0.28 11135p -0.28
+ 11165p 0 11385p 0 11415p -0.28 11635p -0.28
+ 11665p 0 11885p 0 11915p -0.28 12135p -0.28
+ 12165p 0 12385p 0 12415p -0.28 12635p -0.28
+ 12665p 0 12885p 0 12915p -0.28 13135p -0.28
+ 13165p 0 13385p 0 13415p -0.28 13635p -0.28
+ 13665p 0 13885p 0 13915p -0.28 14135p -0.28
+ 14165p 0 14385p 0 14415p -0.28 14635p -0.28
+ 14665p 0 14885p 0 14915p -0.28 15135p -0.28
+ 15165p 0 15385p 0 15415p -0.28 15635p -0.28
+ 15665p 0 15885p 0 15915p -0.28 16135p -0.28
+ 16165p 0 16385p 0 16415p -0.28 16635p -0.28
+ 16665p 0 16885p 0 16915p -0.28 17135p -0.28
+ 17165p 0 17385p 0 17415p -0.28 17635p -0.28
+ 17665p 0 17885p 0 17915p -0.28 18135p -0.28
+ 18165p 0 18385p 0 18415p -0.28 18635p -0.28
+ 18665p 0 18885p 0 18915p -0.28 19135p -0.28
+ 19165p 0 19385p 0 19415p -0.28 19635p -0.28
+ 19665p 0 19885p 0 19915p -0.28 20135p -0.28
+ 20165p 0 20385p 0 20415p -0.28 20635p -0.28
+ 20665p 0 20885p 0 20915p -0.28 21135p -0.28
+ 21165p 0 21385p 0 21415p -0.28 21635p -0.28
+ 21665p 0 21885p 0 21915p -0.28 22135p -0.28
+ 22165p 0 22385p 0 22415p -0.28 22635p -0.28
+ 22665p 0 22885p 0 22915p -0.28 23135p -0.28
+ 23165p 0 )
vckan ckan vcc pwl(
+ 0p -0.28 4385p -0.28 4415p 0 4635p 0
+ 4665p -0.28 4885p -0.28 4915p 0 5135p 0
+ 5165p -0.28 5385p -0.28 5415p 0 5635p 0
+ 5665p -0.28 5885p -0.28 5915p 0 6135p 0
+ 6165p -0.28 6385p -0.28 6415p 0 6635p 0
+ 6665p -0.28 6885p -0.28 6915p 0 7135p 0
+ 7165p -0.28 7385p -0.28 7415p 0 7635p 0
+ 7665p -0.28 7885p -0.28 7915p 0 8135p 0
+ 8165p -0.28 8385p -0.28 8415p 0 8635p 0
+ 8665p -0.28 8885p -0.28 8915p 0 9135p 0
+ 9165p -0.28 9385p -0.28 9415p 0 9635p 0
+ 9665p -0.28 9885p -0.28 9915p 0 10135p 0
+ 10165p -0.28 10385p -0.28 10415p 0 10635p 0
+ 10665p -0.28 10885p -0.28 10915p 0 11135p 0
+ 11165p -0.28 11385p -0.28 11415p 0 11635p 0
+ 11665p -0.28 11885p -0.28 11915p 0 12135p 0
+ 12165p -0.28 12385p -0.28 12415p 0 12635p 0
+ 12665p -0.28 12885p -0.28 12915p 0 13135p 0
+ 13165p -0.28 13385p -0.28 13415p 0 13635p 0
+ 13665p -0.28 13885p -0.28 13915p 0 14135p 0
+ 14165p -0.28 14385p -0.28 14415p 0 14635p 0
+ 14665p -0.28 14885p -0.28 14915p 0 15135p 0
+ 15165p -0.28 15385p -0.28 15415p 0 15635p 0
+ 15665p -0.28 15885p -0.28 15915p 0 16135p 0
+ 16165p -0.28 16385p -0.28 16415p 0 16635p 0
+ 16665p -0.28 16885p -0.28 16915p 0 17135p 0
+ 17165p -0.28 17385p -0.28 17415p 0 17635p 0
+ 17665p -0.28 17885p -0.28 17915p 0 18135p 0
+ 18165p -0.28 18385p -0.28 18415p 0 18635p 0
+ 18665p -0.28 18885p -0.28 18915p 0 19135p 0
+ 19165p -0.28 19385p -0.28 19415p 0 19635p 0
+ 19665p -0.28 19885p -0.28 19915p 0 20135p 0
+ 20165p -0.28 20385p -0.28 20415p 0 20635p 0
+ 20665p -0.28 20885p -0.28 20915p 0 21135p 0
+ 21165p -0.28 21385p -0.28 21415p 0 21635p 0
+ 21665p -0.28 21885p -0.28 21915p 0 22135p 0
+ 22165p -0.28 22385p -0.28 22415p 0 22635p 0
+ 22665p -0.28 22885p -0.28 22915p 0 23135p 0
+ 23165p -0.28 )
xck2 ckap ckan ck2p ck2n vbn vcc 0 ck2stage
xc2c ck2p ck2n ck vbn vccc vddc 0 c2c
cck ck 0 45f                               ; the lane's load on ck2

* CONVERTER START STATE
* The 28 fF edge capacitors carry the 1 ns vcc ramp onto the pair gates, which then settle
* through about 130 kohm for tens of ns. Switches hold each gate at 0.571 of its follower
* output, the divider's DC ratio, until 4 ns, before the clock starts.
.model preset sw vt=0.6 vh=0.1 ron=50 roff=1e12
vpreset preset 0 pwl(0 1.2 3.99n 1.2 4.01n 0)
eap pap 0 xc2c.ep 0 {60/105}
ean pan 0 xc2c.en 0 {60/105}
sap xc2c.ap pap preset 0 preset
san xc2c.an pan preset 0 preset

* DIVIDER AND SPINES
xdiv ck ld clk250 ckd vdd 0 div8
xwk ckd 0 cparasitic c=200f               ; 1 mm clock spine
xwl ld 0 cparasitic c=200f                ; 1 mm strobe spine
xwr clk250 0 cparasitic c=30f             ; word clock into the logic, estimate

* DIVIDER START STATE
* Count 5 (ring state 0111, q1 to q4), as in demux8, so the first strobe follows counted
* clock edge 6 at every corner and the power window covers the same bits everywhere. A .ic
* preset is lost in a start from zero supplies, so switches force the four ring stages to
* that state, scaled to the rising vdd, whenever ck is low. They let go for good at
* 6.75 ns, at the tt rising edge of the fifth ck pulse and 250 ps from either falling edge,
* so the count starts on that edge at every corner. The converter's first pulses after the
* hold are off their places by up to 25 ps and are not counted. These switches and those on
* the converter name nodes inside div8 and c2c, so they must follow any rename there.
* Count c is ring state k = 2 - c (mod 8) of 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001,
* in which stage i is high when k - i (mod 8) is below 4.
.param cstart=5
.param kc={18-cstart}
.param sj1={1-floor((kc-1-8*floor((kc-1)/8))/4)}
.param sj2={1-floor((kc-2-8*floor((kc-2)/8))/4)}
.param sj3={1-floor((kc-3-8*floor((kc-3)/8))/4)}
.param sj4={1-floor((kc-4-8*floor((kc-4)/8))/4)}
.model hold sw vt=0.6 vh=0.1 ron=50 roff=1e12
.model cklow sw vt=-0.45 vh=0.05 ron=50 roff=1e12
vhold hold 0 pwl(0 1.2 6.74n 1.2 6.76n 0)
eqb1 pqb1 0 vdd 0 {1-sj1}
ex1 px1 0 vdd 0 {sj4}
eqb2 pqb2 0 vdd 0 {1-sj2}
ex2 px2 0 vdd 0 {1-sj1}
eqb3 pqb3 0 vdd 0 {1-sj3}
ex3 px3 0 vdd 0 {1-sj2}
eqb4 pqb4 0 vdd 0 {1-sj4}
ex4 px4 0 vdd 0 {1-sj3}
shqb1 xdiv.qb1 hqb1 hold 0 hold
scqb1 hqb1 pqb1 0 ck cklow
shx1 xdiv.xt1.x hx1 hold 0 hold
scx1 hx1 px1 0 ck cklow
shy1 xdiv.xt1.y hy1 hold 0 hold
scy1 hy1 vdd 0 ck cklow
shqb2 xdiv.qb2 hqb2 hold 0 hold
scqb2 hqb2 pqb2 0 ck cklow
shx2 xdiv.xt2.x hx2 hold 0 hold
scx2 hx2 px2 0 ck cklow
shy2 xdiv.xt2.y hy2 hold 0 hold
scy2 hy2 vdd 0 ck cklow
shqb3 xdiv.qb3 hqb3 hold 0 hold
scqb3 hqb3 pqb3 0 ck cklow
shx3 xdiv.xt3.x hx3 hold 0 hold
scx3 hx3 px3 0 ck cklow
shy3 xdiv.xt3.y hy3 hold 0 hold
scy3 hy3 vdd 0 ck cklow
shqb4 xdiv.qb4 hqb4 hold 0 hold
scqb4 hqb4 pqb4 0 ck cklow
shx4 xdiv.xt4.x hx4 hold 0 hold
scx4 hx4 px4 0 ck cklow
shy4 xdiv.xt4.y hy4 hold 0 hold
scy4 hy4 vdd 0 ck cklow

* DATA
* Eighteen 2 Gb/s streams, each a different stretch of one PRBS7 pattern, through 50 ohm
* and 200 um of wire. Bits are centred on the rising edges of ck at tt, and the streams sit
* at 0 until 6 ns.
vd0 sd0 0 pwl(
+ 0p 0 9475p 0 9525p {vdd}
+ 9975p {vdd} 10025p 0 12475p 0
+ 12525p {vdd} 13475p {vdd} 13525p 0
+ 15475p 0 15525p {vdd} 15975p {vdd}
+ 16025p 0 16475p 0 16525p {vdd}
+ 16975p {vdd} 17025p 0 18475p 0
+ 18525p {vdd} 20475p {vdd} 20525p 0
+ 21475p 0 21525p {vdd} 21975p {vdd}
+ 22025p 0 )
rd0 sd0 d0 50
xwd0 d0 0 cparasitic c=40f
vd1 sd1 0 pwl(
+ 0p 0 8975p 0 9025p {vdd}
+ 9975p {vdd} 10025p 0 11975p 0
+ 12025p {vdd} 12475p {vdd} 12525p 0
+ 12975p 0 13025p {vdd} 13475p {vdd}
+ 13525p 0 14975p 0 15025p {vdd}
+ 16975p {vdd} 17025p 0 17975p 0
+ 18025p {vdd} 18475p {vdd} 18525p 0
+ 19975p 0 20025p {vdd} 20475p {vdd}
+ 20525p 0 20975p 0 21025p {vdd}
+ 21975p {vdd} 22025p 0 )
rd1 sd1 d1 50
xwd1 d1 0 cparasitic c=40f
vd2 sd2 0 pwl(
+ 0p 0 8475p 0 8525p {vdd}
+ 8975p {vdd} 9025p 0 9475p 0
+ 9525p {vdd} 9975p {vdd} 10025p 0
+ 11475p 0 11525p {vdd} 13475p {vdd}
+ 13525p 0 14475p 0 14525p {vdd}
+ 14975p {vdd} 15025p 0 16475p 0
+ 16525p {vdd} 16975p {vdd} 17025p 0
+ 17475p 0 17525p {vdd} 18475p {vdd}
+ 18525p 0 19475p 0 19525p {vdd}
+ 20975p {vdd} 21025p 0 21475p 0
+ 21525p {vdd} 21975p {vdd} 22025p 0
+ 22475p 0 22525p {vdd} )
rd2 sd2 d2 50
xwd2 d2 0 cparasitic c=40f
vd3 sd3 0 pwl(
+ 0p 0 7975p 0 8025p {vdd}
+ 9975p {vdd} 10025p 0 10975p 0
+ 11025p {vdd} 11475p {vdd} 11525p 0
+ 12975p 0 13025p {vdd} 13475p {vdd}
+ 13525p 0 13975p 0 14025p {vdd}
+ 14975p {vdd} 15025p 0 15975p 0
+ 16025p {vdd} 17475p {vdd} 17525p 0
+ 17975p 0 18025p {vdd} 18475p {vdd}
+ 18525p 0 18975p 0 19025p {vdd}
+ 19475p {vdd} 19525p 0 20475p 0
+ 20525p {vdd} )
rd3 sd3 d3 50
xwd3 d3 0 cparasitic c=40f
vd4 sd4 0 pwl(
+ 0p 0 7475p 0 7525p {vdd}
+ 7975p {vdd} 8025p 0 9475p 0
+ 9525p {vdd} 9975p {vdd} 10025p 0
+ 10475p 0 10525p {vdd} 11475p {vdd}
+ 11525p 0 12475p 0 12525p {vdd}
+ 13975p {vdd} 14025p 0 14475p 0
+ 14525p {vdd} 14975p {vdd} 15025p 0
+ 15475p 0 15525p {vdd} 15975p {vdd}
+ 16025p 0 16975p 0 17025p {vdd}
+ 19475p {vdd} 19525p 0 19975p 0
+ 20025p {vdd} 20475p {vdd} 20525p 0
+ 22475p 0 22525p {vdd} )
rd4 sd4 d4 50
xwd4 d4 0 cparasitic c=40f
vd5 sd5 0 pwl(
+ 0p 0 6975p 0 7025p {vdd}
+ 7975p {vdd} 8025p 0 8975p 0
+ 9025p {vdd} 10475p {vdd} 10525p 0
+ 10975p 0 11025p {vdd} 11475p {vdd}
+ 11525p 0 11975p 0 12025p {vdd}
+ 12475p {vdd} 12525p 0 13475p 0
+ 13525p {vdd} 15975p {vdd} 16025p 0
+ 16475p 0 16525p {vdd} 16975p {vdd}
+ 17025p 0 18975p 0 19025p {vdd}
+ 20475p {vdd} 20525p 0 21975p 0
+ 22025p {vdd} 22475p {vdd} 22525p 0 )
rd5 sd5 d5 50
xwd5 d5 0 cparasitic c=40f
vd6 sd6 0 pwl(
+ 0p 0 5950p 0 6000p {vdd}
+ 6975p {vdd} 7025p 0 7475p 0
+ 7525p {vdd} 7975p {vdd} 8025p 0
+ 8475p 0 8525p {vdd} 8975p {vdd}
+ 9025p 0 9975p 0 10025p {vdd}
+ 12475p {vdd} 12525p 0 12975p 0
+ 13025p {vdd} 13475p {vdd} 13525p 0
+ 15475p 0 15525p {vdd} 16975p {vdd}
+ 17025p 0 18475p 0 18525p {vdd}
+ 18975p {vdd} 19025p 0 19975p 0
+ 20025p {vdd} 20475p {vdd} 20525p 0
+ 21475p 0 21525p {vdd} 22475p {vdd}
+ 22525p 0 )
rd6 sd6 d6 50
xwd6 d6 0 cparasitic c=40f
vd7 sd7 0 pwl(
+ 0p 0 5950p 0 6000p {vdd}
+ 8975p {vdd} 9025p 0 9475p 0
+ 9525p {vdd} 9975p {vdd} 10025p 0
+ 11975p 0 12025p {vdd} 13475p {vdd}
+ 13525p 0 14975p 0 15025p {vdd}
+ 15475p {vdd} 15525p 0 16475p 0
+ 16525p {vdd} 16975p {vdd} 17025p 0
+ 17975p 0 18025p {vdd} 18975p {vdd}
+ 19025p 0 19475p 0 19525p {vdd}
+ 20475p {vdd} 20525p 0 20975p 0
+ 21025p {vdd} 21475p {vdd} 21525p 0
+ 21975p 0 22025p {vdd} )
rd7 sd7 d7 50
xwd7 d7 0 cparasitic c=40f
vd8 sd8 0 pwl(
+ 0p 0 8475p 0 8525p {vdd}
+ 9975p {vdd} 10025p 0 11475p 0
+ 11525p {vdd} 11975p {vdd} 12025p 0
+ 12975p 0 13025p {vdd} 13475p {vdd}
+ 13525p 0 14475p 0 14525p {vdd}
+ 15475p {vdd} 15525p 0 15975p 0
+ 16025p {vdd} 16975p {vdd} 17025p 0
+ 17475p 0 17525p {vdd} 17975p {vdd}
+ 18025p 0 18475p 0 18525p {vdd}
+ 19475p {vdd} 19525p 0 19975p 0
+ 20025p {vdd} 21975p {vdd} 22025p 0
+ 22475p 0 22525p {vdd} )
rd8 sd8 d8 50
xwd8 d8 0 cparasitic c=40f
vd9 sd9 0 pwl(
+ 0p 0 7975p 0 8025p {vdd}
+ 8475p {vdd} 8525p 0 9475p 0
+ 9525p {vdd} 9975p {vdd} 10025p 0
+ 10975p 0 11025p {vdd} 11975p {vdd}
+ 12025p 0 12475p 0 12525p {vdd}
+ 13475p {vdd} 13525p 0 13975p 0
+ 14025p {vdd} 14475p {vdd} 14525p 0
+ 14975p 0 15025p {vdd} 15975p {vdd}
+ 16025p 0 16475p 0 16525p {vdd}
+ 18475p {vdd} 18525p 0 18975p 0
+ 19025p {vdd} 19975p {vdd} 20025p 0
+ 21475p 0 21525p {vdd} 22475p {vdd}
+ 22525p 0 )
rd9 sd9 d9 50
xwd9 d9 0 cparasitic c=40f
vd10 sd10 0 pwl(
+ 0p 0 7475p 0 7525p {vdd}
+ 8475p {vdd} 8525p 0 8975p 0
+ 9025p {vdd} 9975p {vdd} 10025p 0
+ 10475p 0 10525p {vdd} 10975p {vdd}
+ 11025p 0 11475p 0 11525p {vdd}
+ 12475p {vdd} 12525p 0 12975p 0
+ 13025p {vdd} 14975p {vdd} 15025p 0
+ 15475p 0 15525p {vdd} 16475p {vdd}
+ 16525p 0 17975p 0 18025p {vdd}
+ 18975p {vdd} 19025p 0 19475p 0
+ 19525p {vdd} 19975p {vdd} 20025p 0
+ 20975p 0 21025p {vdd} 21475p {vdd}
+ 21525p 0 21975p 0 22025p {vdd} )
rd10 sd10 d10 50
xwd10 d10 0 cparasitic c=40f
vd11 sd11 0 pwl(
+ 0p 0 6975p 0 7025p {vdd}
+ 7475p {vdd} 7525p 0 7975p 0
+ 8025p {vdd} 8975p {vdd} 9025p 0
+ 9475p 0 9525p {vdd} 11475p {vdd}
+ 11525p 0 11975p 0 12025p {vdd}
+ 12975p {vdd} 13025p 0 14475p 0
+ 14525p {vdd} 15475p {vdd} 15525p 0
+ 15975p 0 16025p {vdd} 16475p {vdd}
+ 16525p 0 17475p 0 17525p {vdd}
+ 17975p {vdd} 18025p 0 18475p 0
+ 18525p {vdd} 19975p {vdd} 20025p 0
+ 20475p 0 20525p {vdd} 21975p {vdd}
+ 22025p 0 )
rd11 sd11 d11 50
xwd11 d11 0 cparasitic c=40f
vd12 sd12 0 pwl(
+ 0p 0 5950p 0 6000p {vdd}
+ 7975p {vdd} 8025p 0 8475p 0
+ 8525p {vdd} 9475p {vdd} 9525p 0
+ 10975p 0 11025p {vdd} 11975p {vdd}
+ 12025p 0 12475p 0 12525p {vdd}
+ 12975p {vdd} 13025p 0 13975p 0
+ 14025p {vdd} 14475p {vdd} 14525p 0
+ 14975p 0 15025p {vdd} 16475p {vdd}
+ 16525p 0 16975p 0 17025p {vdd}
+ 18475p {vdd} 18525p 0 19475p 0
+ 19525p {vdd} 20475p {vdd} 20525p 0
+ 21475p 0 21525p {vdd} 21975p {vdd}
+ 22025p 0 22475p 0 22525p {vdd} )
rd12 sd12 d12 50
xwd12 d12 0 cparasitic c=40f
vd13 sd13 0 pwl(
+ 0p 0 7475p 0 7525p {vdd}
+ 8475p {vdd} 8525p 0 8975p 0
+ 9025p {vdd} 9475p {vdd} 9525p 0
+ 10475p 0 10525p {vdd} 10975p {vdd}
+ 11025p 0 11475p 0 11525p {vdd}
+ 12975p {vdd} 13025p 0 13475p 0
+ 13525p {vdd} 14975p {vdd} 15025p 0
+ 15975p 0 16025p {vdd} 16975p {vdd}
+ 17025p 0 17975p 0 18025p {vdd}
+ 18475p {vdd} 18525p 0 18975p 0
+ 19025p {vdd} 19475p {vdd} 19525p 0
+ 19975p 0 20025p {vdd} 20475p {vdd}
+ 20525p 0 20975p 0 21025p {vdd} )
rd13 sd13 d13 50
xwd13 d13 0 cparasitic c=40f
vd14 sd14 0 pwl(
+ 0p 0 6975p 0 7025p {vdd}
+ 7475p {vdd} 7525p 0 7975p 0
+ 8025p {vdd} 9475p {vdd} 9525p 0
+ 9975p 0 10025p {vdd} 11475p {vdd}
+ 11525p 0 12475p 0 12525p {vdd}
+ 13475p {vdd} 13525p 0 14475p 0
+ 14525p {vdd} 14975p {vdd} 15025p 0
+ 15475p 0 15525p {vdd} 15975p {vdd}
+ 16025p 0 16475p 0 16525p {vdd}
+ 16975p {vdd} 17025p 0 17475p 0
+ 17525p {vdd} 20975p {vdd} 21025p 0 )
rd14 sd14 d14 50
xwd14 d14 0 cparasitic c=40f
vd15 sd15 0 pwl(
+ 0p 0 5950p 0 6000p {vdd}
+ 7975p {vdd} 8025p 0 8975p 0
+ 9025p {vdd} 9975p {vdd} 10025p 0
+ 10975p 0 11025p {vdd} 11475p {vdd}
+ 11525p 0 11975p 0 12025p {vdd}
+ 12475p {vdd} 12525p 0 12975p 0
+ 13025p {vdd} 13475p {vdd} 13525p 0
+ 13975p 0 14025p {vdd} 17475p {vdd}
+ 17525p 0 20475p 0 20525p {vdd}
+ 20975p {vdd} 21025p 0 )
rd15 sd15 d15 50
xwd15 d15 0 cparasitic c=40f
vd16 sd16 0 pwl(
+ 0p 0 7475p 0 7525p {vdd}
+ 7975p {vdd} 8025p 0 8475p 0
+ 8525p {vdd} 8975p {vdd} 9025p 0
+ 9475p 0 9525p {vdd} 9975p {vdd}
+ 10025p 0 10475p 0 10525p {vdd}
+ 13975p {vdd} 14025p 0 16975p 0
+ 17025p {vdd} 17475p {vdd} 17525p 0
+ 19975p 0 20025p {vdd} 20975p {vdd}
+ 21025p 0 )
rd16 sd16 d16 50
xwd16 d16 0 cparasitic c=40f
vd17 sd17 0 pwl(
+ 0p 0 6975p 0 7025p {vdd}
+ 10475p {vdd} 10525p 0 13475p 0
+ 13525p {vdd} 13975p {vdd} 14025p 0
+ 16475p 0 16525p {vdd} 17475p {vdd}
+ 17525p 0 19475p 0 19525p {vdd}
+ 19975p {vdd} 20025p 0 20475p 0
+ 20525p {vdd} 20975p {vdd} 21025p 0
+ 22475p 0 22525p {vdd} )
rd17 sd17 d17 50
xwd17 d17 0 cparasitic c=40f

* 1:8S
xs0 d0 ckd ld q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 vdd 0 des8
xs1 d1 ckd ld q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 vdd 0 des8
xs2 d2 ckd ld q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 vdd 0 des8
xs3 d3 ckd ld q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 vdd 0 des8
xs4 d4 ckd ld q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 vdd 0 des8
xs5 d5 ckd ld q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 vdd 0 des8
xs6 d6 ckd ld q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 vdd 0 des8
xs7 d7 ckd ld q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 q7_6 q7_7 vdd 0 des8
xs8 d8 ckd ld q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 vdd 0 des8
xs9 d9 ckd ld q9_0 q9_1 q9_2 q9_3 q9_4 q9_5 q9_6 q9_7 vdd 0 des8
xs10 d10 ckd ld q10_0 q10_1 q10_2 q10_3 q10_4 q10_5 q10_6 q10_7 vdd 0 des8
xs11 d11 ckd ld q11_0 q11_1 q11_2 q11_3 q11_4 q11_5 q11_6 q11_7 vdd 0 des8
xs12 d12 ckd ld q12_0 q12_1 q12_2 q12_3 q12_4 q12_5 q12_6 q12_7 vdd 0 des8
xs13 d13 ckd ld q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7 vdd 0 des8
xs14 d14 ckd ld q14_0 q14_1 q14_2 q14_3 q14_4 q14_5 q14_6 q14_7 vdd 0 des8
xs15 d15 ckd ld q15_0 q15_1 q15_2 q15_3 q15_4 q15_5 q15_6 q15_7 vdd 0 des8
xs16 d16 ckd ld q16_0 q16_1 q16_2 q16_3 q16_4 q16_5 q16_6 q16_7 vdd 0 des8
xs17 d17 ckd ld q17_0 q17_1 q17_2 q17_3 q17_4 q17_5 q17_6 q17_7 vdd 0 des8

* WORD LOADS
* 50 um and one flip-flop of the logic on every output, estimate.
xq0_0 q0_0 0 cparasitic c=15f
xq0_1 q0_1 0 cparasitic c=15f
xq0_2 q0_2 0 cparasitic c=15f
xq0_3 q0_3 0 cparasitic c=15f
xq0_4 q0_4 0 cparasitic c=15f
xq0_5 q0_5 0 cparasitic c=15f
xq0_6 q0_6 0 cparasitic c=15f
xq0_7 q0_7 0 cparasitic c=15f
xq1_0 q1_0 0 cparasitic c=15f
xq1_1 q1_1 0 cparasitic c=15f
xq1_2 q1_2 0 cparasitic c=15f
xq1_3 q1_3 0 cparasitic c=15f
xq1_4 q1_4 0 cparasitic c=15f
xq1_5 q1_5 0 cparasitic c=15f
xq1_6 q1_6 0 cparasitic c=15f
xq1_7 q1_7 0 cparasitic c=15f
xq2_0 q2_0 0 cparasitic c=15f
xq2_1 q2_1 0 cparasitic c=15f
xq2_2 q2_2 0 cparasitic c=15f
xq2_3 q2_3 0 cparasitic c=15f
xq2_4 q2_4 0 cparasitic c=15f
xq2_5 q2_5 0 cparasitic c=15f
xq2_6 q2_6 0 cparasitic c=15f
xq2_7 q2_7 0 cparasitic c=15f
xq3_0 q3_0 0 cparasitic c=15f
xq3_1 q3_1 0 cparasitic c=15f
xq3_2 q3_2 0 cparasitic c=15f
xq3_3 q3_3 0 cparasitic c=15f
xq3_4 q3_4 0 cparasitic c=15f
xq3_5 q3_5 0 cparasitic c=15f
xq3_6 q3_6 0 cparasitic c=15f
xq3_7 q3_7 0 cparasitic c=15f
xq4_0 q4_0 0 cparasitic c=15f
xq4_1 q4_1 0 cparasitic c=15f
xq4_2 q4_2 0 cparasitic c=15f
xq4_3 q4_3 0 cparasitic c=15f
xq4_4 q4_4 0 cparasitic c=15f
xq4_5 q4_5 0 cparasitic c=15f
xq4_6 q4_6 0 cparasitic c=15f
xq4_7 q4_7 0 cparasitic c=15f
xq5_0 q5_0 0 cparasitic c=15f
xq5_1 q5_1 0 cparasitic c=15f
xq5_2 q5_2 0 cparasitic c=15f
xq5_3 q5_3 0 cparasitic c=15f
xq5_4 q5_4 0 cparasitic c=15f
xq5_5 q5_5 0 cparasitic c=15f
xq5_6 q5_6 0 cparasitic c=15f
xq5_7 q5_7 0 cparasitic c=15f
xq6_0 q6_0 0 cparasitic c=15f
xq6_1 q6_1 0 cparasitic c=15f
xq6_2 q6_2 0 cparasitic c=15f
xq6_3 q6_3 0 cparasitic c=15f
xq6_4 q6_4 0 cparasitic c=15f
xq6_5 q6_5 0 cparasitic c=15f
xq6_6 q6_6 0 cparasitic c=15f
xq6_7 q6_7 0 cparasitic c=15f
xq7_0 q7_0 0 cparasitic c=15f
xq7_1 q7_1 0 cparasitic c=15f
xq7_2 q7_2 0 cparasitic c=15f
xq7_3 q7_3 0 cparasitic c=15f
xq7_4 q7_4 0 cparasitic c=15f
xq7_5 q7_5 0 cparasitic c=15f
xq7_6 q7_6 0 cparasitic c=15f
xq7_7 q7_7 0 cparasitic c=15f
xq8_0 q8_0 0 cparasitic c=15f
xq8_1 q8_1 0 cparasitic c=15f
xq8_2 q8_2 0 cparasitic c=15f
xq8_3 q8_3 0 cparasitic c=15f
xq8_4 q8_4 0 cparasitic c=15f
xq8_5 q8_5 0 cparasitic c=15f
xq8_6 q8_6 0 cparasitic c=15f
xq8_7 q8_7 0 cparasitic c=15f
xq9_0 q9_0 0 cparasitic c=15f
xq9_1 q9_1 0 cparasitic c=15f
xq9_2 q9_2 0 cparasitic c=15f
xq9_3 q9_3 0 cparasitic c=15f
xq9_4 q9_4 0 cparasitic c=15f
xq9_5 q9_5 0 cparasitic c=15f
xq9_6 q9_6 0 cparasitic c=15f
xq9_7 q9_7 0 cparasitic c=15f
xq10_0 q10_0 0 cparasitic c=15f
xq10_1 q10_1 0 cparasitic c=15f
xq10_2 q10_2 0 cparasitic c=15f
xq10_3 q10_3 0 cparasitic c=15f
xq10_4 q10_4 0 cparasitic c=15f
xq10_5 q10_5 0 cparasitic c=15f
xq10_6 q10_6 0 cparasitic c=15f
xq10_7 q10_7 0 cparasitic c=15f
xq11_0 q11_0 0 cparasitic c=15f
xq11_1 q11_1 0 cparasitic c=15f
xq11_2 q11_2 0 cparasitic c=15f
xq11_3 q11_3 0 cparasitic c=15f
xq11_4 q11_4 0 cparasitic c=15f
xq11_5 q11_5 0 cparasitic c=15f
xq11_6 q11_6 0 cparasitic c=15f
xq11_7 q11_7 0 cparasitic c=15f
xq12_0 q12_0 0 cparasitic c=15f
xq12_1 q12_1 0 cparasitic c=15f
xq12_2 q12_2 0 cparasitic c=15f
xq12_3 q12_3 0 cparasitic c=15f
xq12_4 q12_4 0 cparasitic c=15f
xq12_5 q12_5 0 cparasitic c=15f
xq12_6 q12_6 0 cparasitic c=15f
xq12_7 q12_7 0 cparasitic c=15f
xq13_0 q13_0 0 cparasitic c=15f
xq13_1 q13_1 0 cparasitic c=15f
xq13_2 q13_2 0 cparasitic c=15f
xq13_3 q13_3 0 cparasitic c=15f
xq13_4 q13_4 0 cparasitic c=15f
xq13_5 q13_5 0 cparasitic c=15f
xq13_6 q13_6 0 cparasitic c=15f
xq13_7 q13_7 0 cparasitic c=15f
xq14_0 q14_0 0 cparasitic c=15f
xq14_1 q14_1 0 cparasitic c=15f
xq14_2 q14_2 0 cparasitic c=15f
xq14_3 q14_3 0 cparasitic c=15f
xq14_4 q14_4 0 cparasitic c=15f
xq14_5 q14_5 0 cparasitic c=15f
xq14_6 q14_6 0 cparasitic c=15f
xq14_7 q14_7 0 cparasitic c=15f
xq15_0 q15_0 0 cparasitic c=15f
xq15_1 q15_1 0 cparasitic c=15f
xq15_2 q15_2 0 cparasitic c=15f
xq15_3 q15_3 0 cparasitic c=15f
xq15_4 q15_4 0 cparasitic c=15f
xq15_5 q15_5 0 cparasitic c=15f
xq15_6 q15_6 0 cparasitic c=15f
xq15_7 q15_7 0 cparasitic c=15f
xq16_0 q16_0 0 cparasitic c=15f
xq16_1 q16_1 0 cparasitic c=15f
xq16_2 q16_2 0 cparasitic c=15f
xq16_3 q16_3 0 cparasitic c=15f
xq16_4 q16_4 0 cparasitic c=15f
xq16_5 q16_5 0 cparasitic c=15f
xq16_6 q16_6 0 cparasitic c=15f
xq16_7 q16_7 0 cparasitic c=15f
xq17_0 q17_0 0 cparasitic c=15f
xq17_1 q17_1 0 cparasitic c=15f
xq17_2 q17_2 0 cparasitic c=15f
xq17_3 q17_3 0 cparasitic c=15f
xq17_4 q17_4 0 cparasitic c=15f
xq17_5 q17_5 0 cparasitic c=15f
xq17_6 q17_6 0 cparasitic c=15f
xq17_7 q17_7 0 cparasitic c=15f

.save v(vdd) v(clk250) i(vdd) v(xdiv.cki) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4)

* SOLVER
* KLU and a 10 ps maximum step; 5 ps moved power_mw by 0.02 % at tt.
.options klu

.control
set num_threads=1
tran 10p 21n 0 10p uic
let vsup = vecmax(v(vdd))
let vh = 0.5*vsup

* POWER
* Two whole word-clock periods from the first rising edge after 11.5 ns (12.2 to 12.9 ns),
* when the shift registers and the words already hold pattern bits and the converter and
* vbn have settled.
meas tran t0 when v(clk250)=$&vh rise=1 td=11.5n
meas tran t2 when v(clk250)=$&vh rise=3 td=11.5n
meas tran idd avg i(vdd) from=$&t0 to=$&t2
let power_mw = -1e3*idd*vsup
let window_ns = 1e9*(t2 - t0)

* DIVIDER MARGINS
* Each ring stage takes the outputs of others, and every qb edge comes before its q edge,
* so the time from each q edge to the next rising edge of cki bounds the setup of every
* stage. q4 must also settle before cki falls and opens the strobe latch. Three edges of
* each stage from t0 cover both directions and end well before the run does. A measure
* that finds no edge gives a margin of -1 s.
let sample = 1
foreach node q1 q2 q3 q4
  foreach k 1 2 3
    let tq = -1
    let tc = -1
    meas tran tq when v(xdiv.$node)=$&vh cross=$k td=$&t0
    meas tran tc when v(xdiv.cki)=$&vh rise=1 td=$&tq
    let gap = tc - tq
    if (tq lt 0) or (tc lt 0)
      let gap = -1
    end
    if gap lt sample
      let sample = gap
    end
  end
end
let latch = 1
foreach k 1 2 3
  let tq = -1
  let tc = -1
  meas tran tq when v(xdiv.q4)=$&vh cross=$k td=$&t0
  meas tran tc when v(xdiv.cki)=$&vh fall=1 td=$&tq
  let gap = tc - tq
  if (tq lt 0) or (tc lt 0)
    let gap = -1
  end
  if gap lt latch
    let latch = gap
  end
end
let div8_sample_margin_ps = 1e12*sample
let div8_latch_margin_ps = 1e12*latch

echo "power_mw = $&power_mw"
echo "window_ns = $&window_ns"
echo "div8_sample_margin_ps = $&div8_sample_margin_ps"
echo "div8_latch_margin_ps = $&div8_latch_margin_ps"
.endc
.end
