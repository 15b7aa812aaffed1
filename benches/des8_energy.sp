des8_energy: eighteen CMOS 1:8s and the shared divide-by-8 at 2 Gb/s

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK
* CMOS clock through 50 ohm with 50 ps edges, standing in for the clock converter.
vck sck 0 pwl(
+ 0p 0 725p 0 775p {vdd} 975p {vdd} 1025p 0 1225p 0
+ 1275p {vdd} 1475p {vdd} 1525p 0 1725p 0 1775p {vdd} 1975p {vdd}
+ 2025p 0 2225p 0 2275p {vdd} 2475p {vdd} 2525p 0 2725p 0
+ 2775p {vdd} 2975p {vdd} 3025p 0 3225p 0 3275p {vdd} 3475p {vdd}
+ 3525p 0 3725p 0 3775p {vdd} 3975p {vdd} 4025p 0 4225p 0
+ 4275p {vdd} 4475p {vdd} 4525p 0 4725p 0 4775p {vdd} 4975p {vdd}
+ 5025p 0 5225p 0 5275p {vdd} 5475p {vdd} 5525p 0 5725p 0
+ 5775p {vdd} 5975p {vdd} 6025p 0 6225p 0 6275p {vdd} 6475p {vdd}
+ 6525p 0 6725p 0 6775p {vdd} 6975p {vdd} 7025p 0 7225p 0
+ 7275p {vdd} 7475p {vdd} 7525p 0 7725p 0 7775p {vdd} 7975p {vdd}
+ 8025p 0 8225p 0 8275p {vdd} 8475p {vdd} 8525p 0 8725p 0
+ 8775p {vdd} 8975p {vdd} 9025p 0 9225p 0 9275p {vdd} 9475p {vdd}
+ 9525p 0 9725p 0 9775p {vdd} 9975p {vdd} 10025p 0 10225p 0
+ 10275p {vdd} 10475p {vdd} 10525p 0 10725p 0 10775p {vdd} 10975p {vdd}
+ 11025p 0 11225p 0 11275p {vdd} 11475p {vdd} 11525p 0 11725p 0
+ 11775p {vdd} 11975p {vdd} 12025p 0 12225p 0 12275p {vdd} 12475p {vdd}
+ 12525p 0 12725p 0 12775p {vdd} 12975p {vdd} 13025p 0 13225p 0
+ 13275p {vdd} 13475p {vdd} 13525p 0 13725p 0 13775p {vdd} 13975p {vdd}
+ 14025p 0 14225p 0 14275p {vdd} 14475p {vdd} 14525p 0 14725p 0
+ 14775p {vdd} 14975p {vdd} 15025p 0 15225p 0 15275p {vdd} 15475p {vdd}
+ 15525p 0 15725p 0 15775p {vdd} 15975p {vdd} 16025p 0 16225p 0
+ 16275p {vdd} 16475p {vdd} 16525p 0 16725p 0 16775p {vdd} 16975p {vdd}
+ 17025p 0 17225p 0 17275p {vdd} 17475p {vdd} 17525p 0 )
rck sck ck 50
xwc ck 0 cparasitic c=40f                 ; 200 um

* DIVIDER AND SPINES
xdiv ck ld clk250 ckd vdd 0 div8
xwk ckd 0 cparasitic c=200f               ; 1 mm clock spine
xwl ld 0 cparasitic c=200f                ; 1 mm strobe spine
xwr clk250 0 cparasitic c=30f             ; word clock into the logic, estimate

* DIVIDER START STATE
* Count (q3 q2 q1) = 5, set as in demux8. The first strobe then follows clock edge 6 at
* every corner, so the power window covers the same bits everywhere.
.param cstart=5
.param sq1={cstart-2*floor(cstart/2)}
.param sq2={floor(cstart/2)-2*floor(cstart/4)}
.param sq3={floor(cstart/4)}
.ic v(xdiv.qb1)={vdd*(1-sq1)} v(xdiv.xt1.x)={vdd*sq1} v(xdiv.xt1.y)={vdd}
.ic v(xdiv.qb2)={vdd*(1-sq2)} v(xdiv.xt2.x)={vdd*(1-sq1)*sq2} v(xdiv.xt2.y)={vdd*(sq1*sq2+1-sq1)}
.ic v(xdiv.qb3)={vdd*(1-sq3)} v(xdiv.xt3.x)={vdd*(1-sq2)*sq3} v(xdiv.xt3.y)={vdd*(sq2*sq3+1-sq2)}

* DATA
* Eighteen 2 Gb/s streams, each a different stretch of one PRBS7 pattern, through 50 ohm
* and 200 um of wire. Bits are centred on the clock's rising edges.
vd0 sd0 0 pwl(
+ 0p 0 3475p 0 3525p {vdd} 3975p {vdd} 4025p 0 6475p 0
+ 6525p {vdd} 7475p {vdd} 7525p 0 9475p 0 9525p {vdd} 9975p {vdd}
+ 10025p 0 10475p 0 10525p {vdd} 10975p {vdd} 11025p 0 12475p 0
+ 12525p {vdd} 14475p {vdd} 14525p 0 15475p 0 15525p {vdd} 15975p {vdd}
+ 16025p 0 )
rd0 sd0 d0 50
xwd0 d0 0 cparasitic c=40f
vd1 sd1 0 pwl(
+ 0p 0 2975p 0 3025p {vdd} 3975p {vdd} 4025p 0 5975p 0
+ 6025p {vdd} 6475p {vdd} 6525p 0 6975p 0 7025p {vdd} 7475p {vdd}
+ 7525p 0 8975p 0 9025p {vdd} 10975p {vdd} 11025p 0 11975p 0
+ 12025p {vdd} 12475p {vdd} 12525p 0 13975p 0 14025p {vdd} 14475p {vdd}
+ 14525p 0 14975p 0 15025p {vdd} 15975p {vdd} 16025p 0 )
rd1 sd1 d1 50
xwd1 d1 0 cparasitic c=40f
vd2 sd2 0 pwl(
+ 0p 0 2475p 0 2525p {vdd} 2975p {vdd} 3025p 0 3475p 0
+ 3525p {vdd} 3975p {vdd} 4025p 0 5475p 0 5525p {vdd} 7475p {vdd}
+ 7525p 0 8475p 0 8525p {vdd} 8975p {vdd} 9025p 0 10475p 0
+ 10525p {vdd} 10975p {vdd} 11025p 0 11475p 0 11525p {vdd} 12475p {vdd}
+ 12525p 0 13475p 0 13525p {vdd} 14975p {vdd} 15025p 0 15475p 0
+ 15525p {vdd} 15975p {vdd} 16025p 0 16475p 0 16525p {vdd} )
rd2 sd2 d2 50
xwd2 d2 0 cparasitic c=40f
vd3 sd3 0 pwl(
+ 0p 0 1975p 0 2025p {vdd} 3975p {vdd} 4025p 0 4975p 0
+ 5025p {vdd} 5475p {vdd} 5525p 0 6975p 0 7025p {vdd} 7475p {vdd}
+ 7525p 0 7975p 0 8025p {vdd} 8975p {vdd} 9025p 0 9975p 0
+ 10025p {vdd} 11475p {vdd} 11525p 0 11975p 0 12025p {vdd} 12475p {vdd}
+ 12525p 0 12975p 0 13025p {vdd} 13475p {vdd} 13525p 0 14475p 0
+ 14525p {vdd} )
rd3 sd3 d3 50
xwd3 d3 0 cparasitic c=40f
vd4 sd4 0 pwl(
+ 0p 0 1475p 0 1525p {vdd} 1975p {vdd} 2025p 0 3475p 0
+ 3525p {vdd} 3975p {vdd} 4025p 0 4475p 0 4525p {vdd} 5475p {vdd}
+ 5525p 0 6475p 0 6525p {vdd} 7975p {vdd} 8025p 0 8475p 0
+ 8525p {vdd} 8975p {vdd} 9025p 0 9475p 0 9525p {vdd} 9975p {vdd}
+ 10025p 0 10975p 0 11025p {vdd} 13475p {vdd} 13525p 0 13975p 0
+ 14025p {vdd} 14475p {vdd} 14525p 0 16475p 0 16525p {vdd} )
rd4 sd4 d4 50
xwd4 d4 0 cparasitic c=40f
vd5 sd5 0 pwl(
+ 0p 0 975p 0 1025p {vdd} 1975p {vdd} 2025p 0 2975p 0
+ 3025p {vdd} 4475p {vdd} 4525p 0 4975p 0 5025p {vdd} 5475p {vdd}
+ 5525p 0 5975p 0 6025p {vdd} 6475p {vdd} 6525p 0 7475p 0
+ 7525p {vdd} 9975p {vdd} 10025p 0 10475p 0 10525p {vdd} 10975p {vdd}
+ 11025p 0 12975p 0 13025p {vdd} 14475p {vdd} 14525p 0 15975p 0
+ 16025p {vdd} 16475p {vdd} 16525p 0 )
rd5 sd5 d5 50
xwd5 d5 0 cparasitic c=40f
vd6 sd6 0 pwl(
+ 0p {vdd} 975p {vdd} 1025p 0 1475p 0 1525p {vdd} 1975p {vdd}
+ 2025p 0 2475p 0 2525p {vdd} 2975p {vdd} 3025p 0 3975p 0
+ 4025p {vdd} 6475p {vdd} 6525p 0 6975p 0 7025p {vdd} 7475p {vdd}
+ 7525p 0 9475p 0 9525p {vdd} 10975p {vdd} 11025p 0 12475p 0
+ 12525p {vdd} 12975p {vdd} 13025p 0 13975p 0 14025p {vdd} 14475p {vdd}
+ 14525p 0 15475p 0 15525p {vdd} 16475p {vdd} 16525p 0 )
rd6 sd6 d6 50
xwd6 d6 0 cparasitic c=40f
vd7 sd7 0 pwl(
+ 0p {vdd} 2975p {vdd} 3025p 0 3475p 0 3525p {vdd} 3975p {vdd}
+ 4025p 0 5975p 0 6025p {vdd} 7475p {vdd} 7525p 0 8975p 0
+ 9025p {vdd} 9475p {vdd} 9525p 0 10475p 0 10525p {vdd} 10975p {vdd}
+ 11025p 0 11975p 0 12025p {vdd} 12975p {vdd} 13025p 0 13475p 0
+ 13525p {vdd} 14475p {vdd} 14525p 0 14975p 0 15025p {vdd} 15475p {vdd}
+ 15525p 0 15975p 0 16025p {vdd} )
rd7 sd7 d7 50
xwd7 d7 0 cparasitic c=40f
vd8 sd8 0 pwl(
+ 0p 0 2475p 0 2525p {vdd} 3975p {vdd} 4025p 0 5475p 0
+ 5525p {vdd} 5975p {vdd} 6025p 0 6975p 0 7025p {vdd} 7475p {vdd}
+ 7525p 0 8475p 0 8525p {vdd} 9475p {vdd} 9525p 0 9975p 0
+ 10025p {vdd} 10975p {vdd} 11025p 0 11475p 0 11525p {vdd} 11975p {vdd}
+ 12025p 0 12475p 0 12525p {vdd} 13475p {vdd} 13525p 0 13975p 0
+ 14025p {vdd} 15975p {vdd} 16025p 0 16475p 0 16525p {vdd} )
rd8 sd8 d8 50
xwd8 d8 0 cparasitic c=40f
vd9 sd9 0 pwl(
+ 0p 0 1975p 0 2025p {vdd} 2475p {vdd} 2525p 0 3475p 0
+ 3525p {vdd} 3975p {vdd} 4025p 0 4975p 0 5025p {vdd} 5975p {vdd}
+ 6025p 0 6475p 0 6525p {vdd} 7475p {vdd} 7525p 0 7975p 0
+ 8025p {vdd} 8475p {vdd} 8525p 0 8975p 0 9025p {vdd} 9975p {vdd}
+ 10025p 0 10475p 0 10525p {vdd} 12475p {vdd} 12525p 0 12975p 0
+ 13025p {vdd} 13975p {vdd} 14025p 0 15475p 0 15525p {vdd} 16475p {vdd}
+ 16525p 0 )
rd9 sd9 d9 50
xwd9 d9 0 cparasitic c=40f
vd10 sd10 0 pwl(
+ 0p 0 1475p 0 1525p {vdd} 2475p {vdd} 2525p 0 2975p 0
+ 3025p {vdd} 3975p {vdd} 4025p 0 4475p 0 4525p {vdd} 4975p {vdd}
+ 5025p 0 5475p 0 5525p {vdd} 6475p {vdd} 6525p 0 6975p 0
+ 7025p {vdd} 8975p {vdd} 9025p 0 9475p 0 9525p {vdd} 10475p {vdd}
+ 10525p 0 11975p 0 12025p {vdd} 12975p {vdd} 13025p 0 13475p 0
+ 13525p {vdd} 13975p {vdd} 14025p 0 14975p 0 15025p {vdd} 15475p {vdd}
+ 15525p 0 15975p 0 16025p {vdd} )
rd10 sd10 d10 50
xwd10 d10 0 cparasitic c=40f
vd11 sd11 0 pwl(
+ 0p 0 975p 0 1025p {vdd} 1475p {vdd} 1525p 0 1975p 0
+ 2025p {vdd} 2975p {vdd} 3025p 0 3475p 0 3525p {vdd} 5475p {vdd}
+ 5525p 0 5975p 0 6025p {vdd} 6975p {vdd} 7025p 0 8475p 0
+ 8525p {vdd} 9475p {vdd} 9525p 0 9975p 0 10025p {vdd} 10475p {vdd}
+ 10525p 0 11475p 0 11525p {vdd} 11975p {vdd} 12025p 0 12475p 0
+ 12525p {vdd} 13975p {vdd} 14025p 0 14475p 0 14525p {vdd} 15975p {vdd}
+ 16025p 0 )
rd11 sd11 d11 50
xwd11 d11 0 cparasitic c=40f
vd12 sd12 0 pwl(
+ 0p {vdd} 1975p {vdd} 2025p 0 2475p 0 2525p {vdd} 3475p {vdd}
+ 3525p 0 4975p 0 5025p {vdd} 5975p {vdd} 6025p 0 6475p 0
+ 6525p {vdd} 6975p {vdd} 7025p 0 7975p 0 8025p {vdd} 8475p {vdd}
+ 8525p 0 8975p 0 9025p {vdd} 10475p {vdd} 10525p 0 10975p 0
+ 11025p {vdd} 12475p {vdd} 12525p 0 13475p 0 13525p {vdd} 14475p {vdd}
+ 14525p 0 15475p 0 15525p {vdd} 15975p {vdd} 16025p 0 16475p 0
+ 16525p {vdd} )
rd12 sd12 d12 50
xwd12 d12 0 cparasitic c=40f
vd13 sd13 0 pwl(
+ 0p 0 1475p 0 1525p {vdd} 2475p {vdd} 2525p 0 2975p 0
+ 3025p {vdd} 3475p {vdd} 3525p 0 4475p 0 4525p {vdd} 4975p {vdd}
+ 5025p 0 5475p 0 5525p {vdd} 6975p {vdd} 7025p 0 7475p 0
+ 7525p {vdd} 8975p {vdd} 9025p 0 9975p 0 10025p {vdd} 10975p {vdd}
+ 11025p 0 11975p 0 12025p {vdd} 12475p {vdd} 12525p 0 12975p 0
+ 13025p {vdd} 13475p {vdd} 13525p 0 13975p 0 14025p {vdd} 14475p {vdd}
+ 14525p 0 14975p 0 15025p {vdd} )
rd13 sd13 d13 50
xwd13 d13 0 cparasitic c=40f
vd14 sd14 0 pwl(
+ 0p 0 975p 0 1025p {vdd} 1475p {vdd} 1525p 0 1975p 0
+ 2025p {vdd} 3475p {vdd} 3525p 0 3975p 0 4025p {vdd} 5475p {vdd}
+ 5525p 0 6475p 0 6525p {vdd} 7475p {vdd} 7525p 0 8475p 0
+ 8525p {vdd} 8975p {vdd} 9025p 0 9475p 0 9525p {vdd} 9975p {vdd}
+ 10025p 0 10475p 0 10525p {vdd} 10975p {vdd} 11025p 0 11475p 0
+ 11525p {vdd} 14975p {vdd} 15025p 0 )
rd14 sd14 d14 50
xwd14 d14 0 cparasitic c=40f
vd15 sd15 0 pwl(
+ 0p {vdd} 1975p {vdd} 2025p 0 2975p 0 3025p {vdd} 3975p {vdd}
+ 4025p 0 4975p 0 5025p {vdd} 5475p {vdd} 5525p 0 5975p 0
+ 6025p {vdd} 6475p {vdd} 6525p 0 6975p 0 7025p {vdd} 7475p {vdd}
+ 7525p 0 7975p 0 8025p {vdd} 11475p {vdd} 11525p 0 14475p 0
+ 14525p {vdd} 14975p {vdd} 15025p 0 )
rd15 sd15 d15 50
xwd15 d15 0 cparasitic c=40f
vd16 sd16 0 pwl(
+ 0p 0 1475p 0 1525p {vdd} 1975p {vdd} 2025p 0 2475p 0
+ 2525p {vdd} 2975p {vdd} 3025p 0 3475p 0 3525p {vdd} 3975p {vdd}
+ 4025p 0 4475p 0 4525p {vdd} 7975p {vdd} 8025p 0 10975p 0
+ 11025p {vdd} 11475p {vdd} 11525p 0 13975p 0 14025p {vdd} 14975p {vdd}
+ 15025p 0 )
rd16 sd16 d16 50
xwd16 d16 0 cparasitic c=40f
vd17 sd17 0 pwl(
+ 0p 0 975p 0 1025p {vdd} 4475p {vdd} 4525p 0 7475p 0
+ 7525p {vdd} 7975p {vdd} 8025p 0 10475p 0 10525p {vdd} 11475p {vdd}
+ 11525p 0 13475p 0 13525p {vdd} 13975p {vdd} 14025p 0 14475p 0
+ 14525p {vdd} 14975p {vdd} 15025p 0 16475p 0 16525p {vdd} )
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

.save v(vdd) v(clk250) i(vdd)

.control
set num_threads=1
tran 20p 15n
let vh = 0.5*mean(v(vdd))

* POWER
* Two whole word-clock periods from the first rising edge after 5.5 ns (6.2 to 6.7 ns),
* when the shift registers and the words already hold pattern bits.
meas tran t0 when v(clk250)=$&vh rise=1 td=5.5n
meas tran t2 when v(clk250)=$&vh rise=3 td=5.5n
meas tran idd avg i(vdd) from=$&t0 to=$&t2
let power_mw = -1e3*idd*mean(v(vdd))
let window_ns = 1e9*(t2 - t0)
echo "power_mw = $&power_mw"
echo "window_ns = $&window_ns"
.endc
.end
