* dmx: dmx1 and dmx2 chained from six 8 Gb/s streams, checked at the sixteen 2 Gb/s outputs

.param hot=0 cold=0
.param state8={(hot+cold*(vcc<2.5))>0.5} state4={cold}

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vdiv8 vccd8 0 {vcc}
vdiv4 vccd4 0 {vcc}
vdmx1 vccx1 0 {vcc}
vdmx2 vccx2 0 {vcc}
iref vcc iref 100u
xbias iref vbn ibdac ibpi vcc 0 bias
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* SOURCE BUFFERS
* a 0.6 mA CML pair fed from 50 ohm gives level A; followers add level B for the clock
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

* CLOCK
* stands in for clkbuf's divider output: 8 GHz, level B, rising crossings near 117 ps + k 125 ps
vckp ckxp 0 pulse(1.6 1.9 100p 20p 20p 42.5p 125p)
vckn ckxn 0 pulse(1.9 1.6 100p 20p 20p 42.5p 125p)
rckp ckxp ckgp 50
rckn ckxn ckgn 50
xck ckgp ckgn cdp cdn vbn vcc 0 source_b

* DIVIDERS
xdiv8 cdp cdn i4p i4n q4p q4n i4ap i4an vbn vccd8 0 cmldiv units=6 ifollow=6 qfollow=6
xdiv4 q4n q4p i2p i2n q2p q2n i2ap i2an vbn vccd4 0 cmldiv units=4 ifollow=7 qfollow=1
* the loops start in the state picked for the corner
.ic v(i4ap)={vcc-0.28*state8} v(i4an)={vcc-0.28*(1-state8)}
+ v(i2ap)={vcc-0.28*state4} v(i2an)={vcc-0.28*(1-state4)}

* STREAMS
* Bit k of every stream is the sample of slicer clock edge k. Bank A data reaches dmx1 24 ps after
* that edge (slicer clock-to-Q and decoder at tt), bank B data 62.5 ps later, and the error
* streams, which skip the decoder, 11 ps earlier than their bank's data.
va_msbp a_msbxp 0 pwl(0p 1.6 750p 1.6 770p 1.9 1000p 1.9 1020p 1.6 1500p 1.6 1520p 1.9 1625p 1.9 1645p 1.6
+ 1750p 1.6 1770p 1.9 1875p 1.9 1895p 1.6 2250p 1.6 2270p 1.9 2750p 1.9 2770p 1.6 3000p 1.6
+ 3020p 1.9 3125p 1.9 3145p 1.6 3500p 1.6 3520p 1.9 3625p 1.9 3645p 1.6 3750p 1.6 3770p 1.9
+ 4000p 1.9 4020p 1.6 4250p 1.6 4270p 1.9 4625p 1.9 4645p 1.6 4750p 1.6 4770p 1.9 4875p 1.9
+ 4895p 1.6 5000p 1.6 5020p 1.9
+ )
va_msbn a_msbxn 0 pwl(0p 1.9 750p 1.9 770p 1.6 1000p 1.6 1020p 1.9 1500p 1.9 1520p 1.6 1625p 1.6 1645p 1.9
+ 1750p 1.9 1770p 1.6 1875p 1.6 1895p 1.9 2250p 1.9 2270p 1.6 2750p 1.6 2770p 1.9 3000p 1.9
+ 3020p 1.6 3125p 1.6 3145p 1.9 3500p 1.9 3520p 1.6 3625p 1.6 3645p 1.9 3750p 1.9 3770p 1.6
+ 4000p 1.6 4020p 1.9 4250p 1.9 4270p 1.6 4625p 1.6 4645p 1.9 4750p 1.9 4770p 1.6 4875p 1.6
+ 4895p 1.9 5000p 1.9 5020p 1.6
+ )
ra_msbp a_msbxp a_msbgp 50
ra_msbn a_msbxn a_msbgn 50
xsa_msb a_msbgp a_msbgn in_a_msbp in_a_msbn vbn vcc 0 source_a
va_lsbp a_lsbxp 0 pwl(0p 1.6 250p 1.6 270p 1.9 750p 1.9 770p 1.6 1000p 1.6 1020p 1.9 1125p 1.9 1145p 1.6
+ 1500p 1.6 1520p 1.9 1625p 1.9 1645p 1.6 1750p 1.6 1770p 1.9 2000p 1.9 2020p 1.6 2250p 1.6
+ 2270p 1.9 2625p 1.9 2645p 1.6 2750p 1.6 2770p 1.9 2875p 1.9 2895p 1.6 3000p 1.6 3020p 1.9
+ 3125p 1.9 3145p 1.6 3375p 1.6 3395p 1.9 4000p 1.9 4020p 1.6 4125p 1.6 4145p 1.9 4250p 1.9
+ 4270p 1.6 4750p 1.6 4770p 1.9
+ )
va_lsbn a_lsbxn 0 pwl(0p 1.9 250p 1.9 270p 1.6 750p 1.6 770p 1.9 1000p 1.9 1020p 1.6 1125p 1.6 1145p 1.9
+ 1500p 1.9 1520p 1.6 1625p 1.6 1645p 1.9 1750p 1.9 1770p 1.6 2000p 1.6 2020p 1.9 2250p 1.9
+ 2270p 1.6 2625p 1.6 2645p 1.9 2750p 1.9 2770p 1.6 2875p 1.6 2895p 1.9 3000p 1.9 3020p 1.6
+ 3125p 1.6 3145p 1.9 3375p 1.9 3395p 1.6 4000p 1.6 4020p 1.9 4125p 1.9 4145p 1.6 4250p 1.6
+ 4270p 1.9 4750p 1.9 4770p 1.6
+ )
ra_lsbp a_lsbxp a_lsbgp 50
ra_lsbn a_lsbxn a_lsbgn 50
xsa_lsb a_lsbgp a_lsbgn in_a_lsbp in_a_lsbn vbn vcc 0 source_a
vb_msbp b_msbxp 0 pwl(0p 1.6 312.5p 1.6 332.5p 1.9 437.5p 1.9 457.5p 1.6 562.5p 1.6 582.5p 1.9 687.5p 1.9
+ 707.5p 1.6 937.5p 1.6 957.5p 1.9 1562.5p 1.9 1582.5p 1.6 1687.5p 1.6 1707.5p 1.9
+ 1812.5p 1.9 1832.5p 1.6 2312.5p 1.6 2332.5p 1.9 2687.5p 1.9 2707.5p 1.6 3062.5p 1.6
+ 3082.5p 1.9 3187.5p 1.9 3207.5p 1.6 3437.5p 1.6 3457.5p 1.9 3562.5p 1.9 3582.5p 1.6
+ 3812.5p 1.6 3832.5p 1.9 4062.5p 1.9 4082.5p 1.6 4187.5p 1.6 4207.5p 1.9 4437.5p 1.9
+ 4457.5p 1.6 4562.5p 1.6 4582.5p 1.9 4687.5p 1.9 4707.5p 1.6 4812.5p 1.6 4832.5p 1.9
+ 5062.5p 1.9 5082.5p 1.6
+ )
vb_msbn b_msbxn 0 pwl(0p 1.9 312.5p 1.9 332.5p 1.6 437.5p 1.6 457.5p 1.9 562.5p 1.9 582.5p 1.6 687.5p 1.6
+ 707.5p 1.9 937.5p 1.9 957.5p 1.6 1562.5p 1.6 1582.5p 1.9 1687.5p 1.9 1707.5p 1.6
+ 1812.5p 1.6 1832.5p 1.9 2312.5p 1.9 2332.5p 1.6 2687.5p 1.6 2707.5p 1.9 3062.5p 1.9
+ 3082.5p 1.6 3187.5p 1.6 3207.5p 1.9 3437.5p 1.9 3457.5p 1.6 3562.5p 1.6 3582.5p 1.9
+ 3812.5p 1.9 3832.5p 1.6 4062.5p 1.6 4082.5p 1.9 4187.5p 1.9 4207.5p 1.6 4437.5p 1.6
+ 4457.5p 1.9 4562.5p 1.9 4582.5p 1.6 4687.5p 1.6 4707.5p 1.9 4812.5p 1.9 4832.5p 1.6
+ 5062.5p 1.6 5082.5p 1.9
+ )
rb_msbp b_msbxp b_msbgp 50
rb_msbn b_msbxn b_msbgn 50
xsb_msb b_msbgp b_msbgn in_b_msbp in_b_msbn vbn vcc 0 source_a
vb_lsbp b_lsbxp 0 pwl(0p 1.6 562.5p 1.6 582.5p 1.9 687.5p 1.9 707.5p 1.6 937.5p 1.6 957.5p 1.9 1062.5p 1.9
+ 1082.5p 1.6 1312.5p 1.6 1332.5p 1.9 1562.5p 1.9 1582.5p 1.6 1687.5p 1.6 1707.5p 1.9
+ 1937.5p 1.9 1957.5p 1.6 2062.5p 1.6 2082.5p 1.9 2187.5p 1.9 2207.5p 1.6 2312.5p 1.6
+ 2332.5p 1.9 2562.5p 1.9 2582.5p 1.6 2687.5p 1.6 2707.5p 1.9 3187.5p 1.9 3207.5p 1.6
+ 3312.5p 1.6 3332.5p 1.9 3562.5p 1.9 3582.5p 1.6 3937.5p 1.6 3957.5p 1.9 4187.5p 1.9
+ 4207.5p 1.6 4312.5p 1.6 4332.5p 1.9 4437.5p 1.9 4457.5p 1.6 4687.5p 1.6 4707.5p 1.9
+ 4812.5p 1.9 4832.5p 1.6 4937.5p 1.6 4957.5p 1.9
+ )
vb_lsbn b_lsbxn 0 pwl(0p 1.9 562.5p 1.9 582.5p 1.6 687.5p 1.6 707.5p 1.9 937.5p 1.9 957.5p 1.6 1062.5p 1.6
+ 1082.5p 1.9 1312.5p 1.9 1332.5p 1.6 1562.5p 1.6 1582.5p 1.9 1687.5p 1.9 1707.5p 1.6
+ 1937.5p 1.6 1957.5p 1.9 2062.5p 1.9 2082.5p 1.6 2187.5p 1.6 2207.5p 1.9 2312.5p 1.9
+ 2332.5p 1.6 2562.5p 1.6 2582.5p 1.9 2687.5p 1.9 2707.5p 1.6 3187.5p 1.6 3207.5p 1.9
+ 3312.5p 1.9 3332.5p 1.6 3562.5p 1.6 3582.5p 1.9 3937.5p 1.9 3957.5p 1.6 4187.5p 1.6
+ 4207.5p 1.9 4312.5p 1.9 4332.5p 1.6 4437.5p 1.6 4457.5p 1.9 4687.5p 1.9 4707.5p 1.6
+ 4812.5p 1.6 4832.5p 1.9 4937.5p 1.9 4957.5p 1.6
+ )
rb_lsbp b_lsbxp b_lsbgp 50
rb_lsbn b_lsbxn b_lsbgn 50
xsb_lsb b_lsbgp b_lsbgn in_b_lsbp in_b_lsbn vbn vcc 0 source_a
va_errp a_errxp 0 pwl(0p 1.9 614p 1.9 634p 1.6 739p 1.6 759p 1.9 989p 1.9 1009p 1.6 1364p 1.6 1384p 1.9
+ 1614p 1.9 1634p 1.6 1739p 1.6 1759p 1.9 1864p 1.9 1884p 1.6 2114p 1.6 2134p 1.9 2239p 1.9
+ 2259p 1.6 2364p 1.6 2384p 1.9 2739p 1.9 2759p 1.6 2864p 1.6 2884p 1.9 3239p 1.9 3259p 1.6
+ 3489p 1.6 3509p 1.9 3739p 1.9 3759p 1.6 3989p 1.6 4009p 1.9 4114p 1.9 4134p 1.6 4239p 1.6
+ 4259p 1.9 4364p 1.9 4384p 1.6 4489p 1.6 4509p 1.9 4614p 1.9 4634p 1.6 4739p 1.6 4759p 1.9
+ )
va_errn a_errxn 0 pwl(0p 1.6 614p 1.6 634p 1.9 739p 1.9 759p 1.6 989p 1.6 1009p 1.9 1364p 1.9 1384p 1.6
+ 1614p 1.6 1634p 1.9 1739p 1.9 1759p 1.6 1864p 1.6 1884p 1.9 2114p 1.9 2134p 1.6 2239p 1.6
+ 2259p 1.9 2364p 1.9 2384p 1.6 2739p 1.6 2759p 1.9 2864p 1.9 2884p 1.6 3239p 1.6 3259p 1.9
+ 3489p 1.9 3509p 1.6 3739p 1.6 3759p 1.9 3989p 1.9 4009p 1.6 4114p 1.6 4134p 1.9 4239p 1.9
+ 4259p 1.6 4364p 1.6 4384p 1.9 4489p 1.9 4509p 1.6 4614p 1.6 4634p 1.9 4739p 1.9 4759p 1.6
+ )
ra_errp a_errxp a_errgp 50
ra_errn a_errxn a_errgn 50
xsa_err a_errgp a_errgn in_a_errp in_a_errn vbn vcc 0 source_a
vb_errp b_errxp 0 pwl(0p 1.9 551.5p 1.9 571.5p 1.6 1301.5p 1.6 1321.5p 1.9 1426.5p 1.9 1446.5p 1.6 2051.5p 1.6
+ 2071.5p 1.9 2301.5p 1.9 2321.5p 1.6 2801.5p 1.6 2821.5p 1.9 2926.5p 1.9 2946.5p 1.6
+ 3051.5p 1.6 3071.5p 1.9 3176.5p 1.9 3196.5p 1.6 3551.5p 1.6 3571.5p 1.9 4051.5p 1.9
+ 4071.5p 1.6 4301.5p 1.6 4321.5p 1.9 4426.5p 1.9 4446.5p 1.6 4801.5p 1.6 4821.5p 1.9
+ 4926.5p 1.9 4946.5p 1.6 5051.5p 1.6 5071.5p 1.9
+ )
vb_errn b_errxn 0 pwl(0p 1.6 551.5p 1.6 571.5p 1.9 1301.5p 1.9 1321.5p 1.6 1426.5p 1.6 1446.5p 1.9 2051.5p 1.9
+ 2071.5p 1.6 2301.5p 1.6 2321.5p 1.9 2801.5p 1.9 2821.5p 1.6 2926.5p 1.6 2946.5p 1.9
+ 3051.5p 1.9 3071.5p 1.6 3176.5p 1.6 3196.5p 1.9 3551.5p 1.9 3571.5p 1.6 4051.5p 1.6
+ 4071.5p 1.9 4301.5p 1.9 4321.5p 1.6 4426.5p 1.6 4446.5p 1.9 4801.5p 1.9 4821.5p 1.6
+ 4926.5p 1.6 4946.5p 1.9 5051.5p 1.9 5071.5p 1.6
+ )
rb_errp b_errxp b_errgp 50
rb_errn b_errxn b_errgn 50
xsb_err b_errgp b_errgn in_b_errp in_b_errn vbn vcc 0 source_a

* DEMULTIPLEXERS
xdmx1 in_a_msbp in_a_msbn in_a_lsbp in_a_lsbn in_b_msbp in_b_msbn in_b_lsbp in_b_lsbn
+ in_a_errp in_a_errn in_b_errp in_b_errn
+ i4p i4n q4p q4n
+ h_a_msb0p h_a_msb0n h_a_msb1p h_a_msb1n h_a_lsb0p h_a_lsb0n h_a_lsb1p h_a_lsb1n
+ h_b_msb0p h_b_msb0n h_b_msb1p h_b_msb1n h_b_lsb0p h_b_lsb0n h_b_lsb1p h_b_lsb1n
+ h_a_err0p h_a_err0n h_b_err0p h_b_err0n vbn vccx1 0 dmx1
xdmx2 h_a_msb0p h_a_msb0n h_a_msb1p h_a_msb1n h_a_lsb0p h_a_lsb0n h_a_lsb1p h_a_lsb1n
+ h_b_msb0p h_b_msb0n h_b_msb1p h_b_msb1n h_b_lsb0p h_b_lsb0n h_b_lsb1p h_b_lsb1n
+ h_a_err0p h_a_err0n h_b_err0p h_b_err0n i2p i2n i2ap i2an
+ msb0p msb0n msb1p msb1n msb2p msb2n msb3p msb3n msb4p msb4n msb5p msb5n msb6p msb6n msb7p msb7n
+ lsb0p lsb0n lsb1p lsb1n lsb2p lsb2n lsb3p lsb3n lsb4p lsb4n lsb5p lsb5n lsb6p lsb6n lsb7p lsb7n
+ a_errp a_errn b_errp b_errn ck2p ck2n vbn vccx2 0 dmx2

* CONVERTERS
* every output and ck2 drive one c2c, behind the 200 um of wire that dmx2 carries
xc2c_msb0 msb0p msb0n cmos_msb0 vbn vcc vdd 0 c2c
xc2c_msb1 msb1p msb1n cmos_msb1 vbn vcc vdd 0 c2c
xc2c_msb2 msb2p msb2n cmos_msb2 vbn vcc vdd 0 c2c
xc2c_msb3 msb3p msb3n cmos_msb3 vbn vcc vdd 0 c2c
xc2c_msb4 msb4p msb4n cmos_msb4 vbn vcc vdd 0 c2c
xc2c_msb5 msb5p msb5n cmos_msb5 vbn vcc vdd 0 c2c
xc2c_msb6 msb6p msb6n cmos_msb6 vbn vcc vdd 0 c2c
xc2c_msb7 msb7p msb7n cmos_msb7 vbn vcc vdd 0 c2c
xc2c_lsb0 lsb0p lsb0n cmos_lsb0 vbn vcc vdd 0 c2c
xc2c_lsb1 lsb1p lsb1n cmos_lsb1 vbn vcc vdd 0 c2c
xc2c_lsb2 lsb2p lsb2n cmos_lsb2 vbn vcc vdd 0 c2c
xc2c_lsb3 lsb3p lsb3n cmos_lsb3 vbn vcc vdd 0 c2c
xc2c_lsb4 lsb4p lsb4n cmos_lsb4 vbn vcc vdd 0 c2c
xc2c_lsb5 lsb5p lsb5n cmos_lsb5 vbn vcc vdd 0 c2c
xc2c_lsb6 lsb6p lsb6n cmos_lsb6 vbn vcc vdd 0 c2c
xc2c_lsb7 lsb7p lsb7n cmos_lsb7 vbn vcc vdd 0 c2c
xc2c_a_err a_errp a_errn cmos_a_err vbn vcc vdd 0 c2c
xc2c_b_err b_errp b_errn cmos_b_err vbn vcc vdd 0 c2c
xc2c_ck2 ck2p ck2n cmos_ck2 vbn vcc vdd 0 c2c

.control
set num_threads=1

* DIVIDER START STATE
* one state a corner, so that the four corners cover the four states
if $temp > 50
  alterparam hot = 1
end
if $temp < 0
  alterparam cold = 1
end
reset
tran 1p 4.6n

* PATTERNS
* segments of one PRBS7, each picked so that every output toggles inside the checked window
compose pat_a_msb values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1
compose pat_a_lsb values 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1
compose pat_b_msb values 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0
compose pat_b_lsb values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
compose pat_a_err values 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1
compose pat_b_err values 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1

* CLOCK EDGES
* T0 is the first rising crossing of the 8 GHz clock; edge k is T0 + k 125 ps
let ck8 = v(cdp)-v(cdn)
let ck4i = v(i4p)-v(i4n)
let ck4q = v(q4p)-v(q4n)
let ck2i = v(i2p)-v(i2n)
let ck2out = v(ck2p)-v(ck2n)
meas tran t0 when ck8=0 rise=1 > /dev/null
meas tran t8late when ck8=0 rise=1 td=2n > /dev/null
let period8 = (t8late-t0)/floor((t8late-t0)/125p+0.5)
meas tran ti4 when ck4i=0 rise=1 td=1n > /dev/null
meas tran ti2 when ck2i=0 rise=1 td=1n > /dev/null
let edge_i4 = floor((ti4-19.5p-t0)/period8+0.5)
let edge_i2 = floor((ti2-118p-t0)/period8+0.5)
let div8_state = edge_i4 - 2*floor(edge_i4/2)
let rest = edge_i2 - div8_state - 1
let div4_state = (rest - 4*floor(rest/4))/2
let i4_offset_ps = (ti4 - t0 - edge_i4*period8)*1e12
let i2_offset_ps = (ti2 - t0 - edge_i2*period8)*1e12

* CAPTURES
* outputs are read at the rising crossings of ck2, as the CMOS 1:8 will read them
let ncap = 6
let tcap = vector(ncap)
let j = 0
while j < ncap
  let r = j + 1
  meas tran tc when ck2out=0 rise=$&r td=1.5n > /dev/null
  let tcap[j] = tc
  let j = j + 1
end
let d_msb0 = v(msb0p)-v(msb0n)
let got_msb0 = vector(ncap)
let d_msb1 = v(msb1p)-v(msb1n)
let got_msb1 = vector(ncap)
let d_msb2 = v(msb2p)-v(msb2n)
let got_msb2 = vector(ncap)
let d_msb3 = v(msb3p)-v(msb3n)
let got_msb3 = vector(ncap)
let d_msb4 = v(msb4p)-v(msb4n)
let got_msb4 = vector(ncap)
let d_msb5 = v(msb5p)-v(msb5n)
let got_msb5 = vector(ncap)
let d_msb6 = v(msb6p)-v(msb6n)
let got_msb6 = vector(ncap)
let d_msb7 = v(msb7p)-v(msb7n)
let got_msb7 = vector(ncap)
let d_lsb0 = v(lsb0p)-v(lsb0n)
let got_lsb0 = vector(ncap)
let d_lsb1 = v(lsb1p)-v(lsb1n)
let got_lsb1 = vector(ncap)
let d_lsb2 = v(lsb2p)-v(lsb2n)
let got_lsb2 = vector(ncap)
let d_lsb3 = v(lsb3p)-v(lsb3n)
let got_lsb3 = vector(ncap)
let d_lsb4 = v(lsb4p)-v(lsb4n)
let got_lsb4 = vector(ncap)
let d_lsb5 = v(lsb5p)-v(lsb5n)
let got_lsb5 = vector(ncap)
let d_lsb6 = v(lsb6p)-v(lsb6n)
let got_lsb6 = vector(ncap)
let d_lsb7 = v(lsb7p)-v(lsb7n)
let got_lsb7 = vector(ncap)
let d_a_err = v(a_errp)-v(a_errn)
let got_a_err = vector(ncap)
let d_b_err = v(b_errp)-v(b_errn)
let got_b_err = vector(ncap)
let j = 0
while j < ncap
  let tj = tcap[j]
  meas tran x find d_msb0 at=$&tj > /dev/null
  let got_msb0[j] = x gt 0
  meas tran x find d_msb1 at=$&tj > /dev/null
  let got_msb1[j] = x gt 0
  meas tran x find d_msb2 at=$&tj > /dev/null
  let got_msb2[j] = x gt 0
  meas tran x find d_msb3 at=$&tj > /dev/null
  let got_msb3[j] = x gt 0
  meas tran x find d_msb4 at=$&tj > /dev/null
  let got_msb4[j] = x gt 0
  meas tran x find d_msb5 at=$&tj > /dev/null
  let got_msb5[j] = x gt 0
  meas tran x find d_msb6 at=$&tj > /dev/null
  let got_msb6[j] = x gt 0
  meas tran x find d_msb7 at=$&tj > /dev/null
  let got_msb7[j] = x gt 0
  meas tran x find d_lsb0 at=$&tj > /dev/null
  let got_lsb0[j] = x gt 0
  meas tran x find d_lsb1 at=$&tj > /dev/null
  let got_lsb1[j] = x gt 0
  meas tran x find d_lsb2 at=$&tj > /dev/null
  let got_lsb2[j] = x gt 0
  meas tran x find d_lsb3 at=$&tj > /dev/null
  let got_lsb3[j] = x gt 0
  meas tran x find d_lsb4 at=$&tj > /dev/null
  let got_lsb4[j] = x gt 0
  meas tran x find d_lsb5 at=$&tj > /dev/null
  let got_lsb5[j] = x gt 0
  meas tran x find d_lsb6 at=$&tj > /dev/null
  let got_lsb6[j] = x gt 0
  meas tran x find d_lsb7 at=$&tj > /dev/null
  let got_lsb7[j] = x gt 0
  meas tran x find d_a_err at=$&tj > /dev/null
  let got_a_err[j] = x gt 0
  meas tran x find d_b_err at=$&tj > /dev/null
  let got_b_err[j] = x gt 0
  let j = j + 1
end

* WORD ALIGNMENT
* The word read at ck2 starts with bank B: phase 2m is bank B sample i+m and phase 2m+1 bank A
* sample i+m+1, so it holds symbols 2i+1 to 2i+8. The search takes the i with the fewest errors.
let guess = floor((tcap[0]-t0-period8/2-840p)/period8+0.5)
let best = -1
let first = 0
let cand = guess - 6
if cand < 0
  let cand = 0
end
while cand <= guess + 6
  let ok = 0
  let j = 0
  while j < ncap
    let i = cand + 4*j
    let ok = ok + 1 - abs(got_msb0[j] - pat_b_msb[i+0])
    let ok = ok + 1 - abs(got_lsb0[j] - pat_b_lsb[i+0])
    let ok = ok + 1 - abs(got_msb1[j] - pat_a_msb[i+1])
    let ok = ok + 1 - abs(got_lsb1[j] - pat_a_lsb[i+1])
    let ok = ok + 1 - abs(got_msb2[j] - pat_b_msb[i+1])
    let ok = ok + 1 - abs(got_lsb2[j] - pat_b_lsb[i+1])
    let ok = ok + 1 - abs(got_msb3[j] - pat_a_msb[i+2])
    let ok = ok + 1 - abs(got_lsb3[j] - pat_a_lsb[i+2])
    let ok = ok + 1 - abs(got_msb4[j] - pat_b_msb[i+2])
    let ok = ok + 1 - abs(got_lsb4[j] - pat_b_lsb[i+2])
    let ok = ok + 1 - abs(got_msb5[j] - pat_a_msb[i+3])
    let ok = ok + 1 - abs(got_lsb5[j] - pat_a_lsb[i+3])
    let ok = ok + 1 - abs(got_msb6[j] - pat_b_msb[i+3])
    let ok = ok + 1 - abs(got_lsb6[j] - pat_b_lsb[i+3])
    let ok = ok + 1 - abs(got_msb7[j] - pat_a_msb[i+4])
    let ok = ok + 1 - abs(got_lsb7[j] - pat_a_lsb[i+4])
    let j = j + 1
  end
  if ok > best
    let best = ok
    let first = cand
  end
  let cand = cand + 1
end
let bits_checked = 16*ncap
let bit_errors = bits_checked - best
let latency_ps = (tcap[0] - t0 - first*period8 - period8/2)*1e12
let word_first_symbol = 2*(first - 4*floor(first/4)) + 1
let expected = div8_state + 1 + 2*div4_state
let state_mismatch = (first - expected) - 4*floor((first - expected)/4)

* ERROR STREAMS
* the symbol phase in the word of the sample each error output carries
let best_a = -1
let shift = -2
while shift <= 5
  let ok = 0
  let j = 0
  while j < ncap
    let ok = ok + 1 - abs(got_a_err[j] - pat_a_err[first + 4*j + shift])
    let j = j + 1
  end
  if ok > best_a
    let best_a = ok
    let a_err_phase = 2*shift - 1
  end
  let shift = shift + 1
end
let a_err_errors = ncap - best_a
let best_b = -1
let shift = -2
while shift <= 5
  let ok = 0
  let j = 0
  while j < ncap
    let ok = ok + 1 - abs(got_b_err[j] - pat_b_err[first + 4*j + shift])
    let j = j + 1
  end
  if ok > best_b
    let best_b = ok
    let b_err_phase = 2*shift
  end
  let shift = shift + 1
end
let b_err_errors = ncap - best_b

* SLACK AT DMX1
* data crossings against the clock crossings of the latches that sample them, modulo 125 ps
let a_dat = v(in_a_msbp)-v(in_a_msbn)
let b_dat = v(in_b_msbp)-v(in_b_msbn)
let a_er = v(in_a_errp)-v(in_a_errn)
let b_er = v(in_b_errp)-v(in_b_errn)
meas tran tq4 when ck4q=0 rise=1 td=1n > /dev/null
let su = 1
let ho = 1
let c = 1
while c <= 12
  meas tran tx when a_dat=0 cross=$&c td=1n > /dev/null
  let d = (tx - tq4)/period8
  let d = (d - floor(d))*period8
  if period8 - d < su
    let su = period8 - d
  end
  if d < ho
    let ho = d
  end
  let c = c + 1
end
let dmx1_a_setup_slack_ps = su*1e12
let dmx1_a_hold_slack_ps = ho*1e12
let su = 1
let ho = 1
let c = 1
while c <= 12
  meas tran tx when b_dat=0 cross=$&c td=1n > /dev/null
  let d = (tx - ti4)/period8
  let d = (d - floor(d))*period8
  if period8 - d < su
    let su = period8 - d
  end
  if d < ho
    let ho = d
  end
  let c = c + 1
end
let dmx1_b_setup_slack_ps = su*1e12
let dmx1_b_hold_slack_ps = ho*1e12
let su = 1
let ho = 1
let c = 1
while c <= 12
  meas tran tx when a_er=0 cross=$&c td=1n > /dev/null
  let d = (tx - tq4)/period8
  let d = (d - floor(d))*period8
  if period8 - d < su
    let su = period8 - d
  end
  if d < ho
    let ho = d
  end
  let c = c + 1
end
let dmx1_aerr_setup_slack_ps = su*1e12
let dmx1_aerr_hold_slack_ps = ho*1e12
let su = 1
let ho = 1
let c = 1
while c <= 12
  meas tran tx when b_er=0 cross=$&c td=1n > /dev/null
  let d = (tx - ti4)/period8
  let d = (d - floor(d))*period8
  if period8 - d < su
    let su = period8 - d
  end
  if d < ho
    let ho = d
  end
  let c = c + 1
end
let dmx1_berr_setup_slack_ps = su*1e12
let dmx1_berr_hold_slack_ps = ho*1e12
meas tran ta when a_dat=0 cross=1 td=1n > /dev/null
let a_data_offset_ps = ((ta-t0)/period8 - floor((ta-t0)/period8))*period8*1e12
meas tran tb when b_dat=0 cross=1 td=1n > /dev/null
let b_data_offset_ps = ((tb-t0)/period8 - floor((tb-t0)/period8))*period8*1e12

* SLACK AT DMX2
* every crossing of the ten dmx1 outputs against the crossings of the 2 GHz clock, modulo 250 ps
let su = 1
let ho = 1
let half2 = 2*period8
let w_h_a_msb0 = v(h_a_msb0p)-v(h_a_msb0n)
let w_h_a_msb1 = v(h_a_msb1p)-v(h_a_msb1n)
let w_h_a_lsb0 = v(h_a_lsb0p)-v(h_a_lsb0n)
let w_h_a_lsb1 = v(h_a_lsb1p)-v(h_a_lsb1n)
let w_h_b_msb0 = v(h_b_msb0p)-v(h_b_msb0n)
let w_h_b_msb1 = v(h_b_msb1p)-v(h_b_msb1n)
let w_h_b_lsb0 = v(h_b_lsb0p)-v(h_b_lsb0n)
let w_h_b_lsb1 = v(h_b_lsb1p)-v(h_b_lsb1n)
let w_h_a_err0 = v(h_a_err0p)-v(h_a_err0n)
let w_h_b_err0 = v(h_b_err0p)-v(h_b_err0n)
foreach s h_a_msb0 h_a_msb1 h_a_lsb0 h_a_lsb1 h_b_msb0 h_b_msb1 h_b_lsb0 h_b_lsb1 h_a_err0 h_b_err0
  let c = 1
  while c <= 4
    meas tran tx when w_$s=0 cross=$&c td=1.5n > /dev/null
    let d = (tx - ti2)/half2
    let d = (d - floor(d))*half2
    if half2 - d < su
      let su = half2 - d
    end
    if d < ho
      let ho = d
    end
    let c = c + 1
  end
end
let dmx2_setup_slack_ps = su*1e12
let dmx2_hold_slack_ps = ho*1e12

* CK2 AGAINST THE OUTPUT BITS
* distance from each rising edge of ck2 to the middle of the bit it reads, worst output
meas tran tk when ck2out=0 rise=2 td=1.5n > /dev/null
let worst = 0
foreach o msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 a_err b_err
  meas tran tx when d_$o=0 cross=1 td=1.5n > /dev/null
  let d = (tk - tx)/(4*period8)
  let d = (d - floor(d))*4*period8 - 2*period8
  if abs(d) > abs(worst)
    let worst = d
  end
end
let ck2_from_middle_ps = worst*1e12

* SUPPLIES AND TAILS
meas tran i8 avg i(vdiv8) from=1.5n to=4.5n > /dev/null
meas tran i4 avg i(vdiv4) from=1.5n to=4.5n > /dev/null
meas tran ix1 avg i(vdmx1) from=1.5n to=4.5n > /dev/null
meas tran ix2 avg i(vdmx2) from=1.5n to=4.5n > /dev/null
let div8_vcc_ma = -i8*1e3
let div4_vcc_ma = -i4*1e3
let dmx1_vcc_ma = -ix1*1e3
let dmx2_vcc_ma = -ix2*1e3
let lowest = 10
let vt0 = v(xdmx1.xam0m.etail)-v(xdmx1.xam0m.edeg)
let vt1 = v(xdmx1.xbm1.etail)-v(xdmx1.xbm1.edeg)
let vt2 = v(xdmx2.xa_msb0_m.etail)-v(xdmx2.xa_msb0_m.edeg)
let vt3 = v(xdmx2.xb_lsb1_c.etail)-v(xdmx2.xb_lsb1_c.edeg)
let vt4 = v(xdmx2.xb_err_s.etail)-v(xdmx2.xb_err_s.edeg)
foreach n vt0 vt1 vt2 vt3 vt4
  meas tran x min $n from=1n to=4.5n > /dev/null
  if x < lowest
    let lowest = x
  end
end
let vt = v(xdmx2.ck2t)-v(xdmx2.dk2)
meas tran x min vt from=1n to=4.5n > /dev/null
if x < lowest
  let lowest = x
end
let tail_vce_min_v = lowest

echo "bit_errors = $&bit_errors"
echo "bits_checked = $&bits_checked"
echo "div8_state = $&div8_state"
echo "div4_state = $&div4_state"
echo "word_first_symbol = $&word_first_symbol"
echo "state_mismatch = $&state_mismatch"
echo "latency_ps = $&latency_ps"
echo "a_err_phase = $&a_err_phase"
echo "b_err_phase = $&b_err_phase"
echo "a_err_errors = $&a_err_errors"
echo "b_err_errors = $&b_err_errors"
echo "a_data_offset_ps = $&a_data_offset_ps"
echo "b_data_offset_ps = $&b_data_offset_ps"
echo "i4_offset_ps = $&i4_offset_ps"
echo "i2_offset_ps = $&i2_offset_ps"
echo "dmx1_a_setup_slack_ps = $&dmx1_a_setup_slack_ps"
echo "dmx1_a_hold_slack_ps = $&dmx1_a_hold_slack_ps"
echo "dmx1_b_setup_slack_ps = $&dmx1_b_setup_slack_ps"
echo "dmx1_b_hold_slack_ps = $&dmx1_b_hold_slack_ps"
echo "dmx1_aerr_setup_slack_ps = $&dmx1_aerr_setup_slack_ps"
echo "dmx1_aerr_hold_slack_ps = $&dmx1_aerr_hold_slack_ps"
echo "dmx1_berr_setup_slack_ps = $&dmx1_berr_setup_slack_ps"
echo "dmx1_berr_hold_slack_ps = $&dmx1_berr_hold_slack_ps"
echo "dmx2_setup_slack_ps = $&dmx2_setup_slack_ps"
echo "dmx2_hold_slack_ps = $&dmx2_hold_slack_ps"
echo "ck2_from_middle_ps = $&ck2_from_middle_ps"
echo "div8_vcc_ma = $&div8_vcc_ma"
echo "div4_vcc_ma = $&div4_vcc_ma"
echo "dmx1_vcc_ma = $&dmx1_vcc_ma"
echo "dmx2_vcc_ma = $&dmx2_vcc_ma"
echo "tail_vce_min_v = $&tail_vce_min_v"
.endc
.end
