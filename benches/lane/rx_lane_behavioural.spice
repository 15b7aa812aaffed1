* Behavioural lane: the same ports as rx_lane, with ideal blocks, used to close the lane bench before transistors

.subckt rx_lane_behavioural rxp rxn ck0 ck90 ck180 ck270 iref
+ t0 t1 t2 t3 cal eq0 eq1 eq2
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 qi qq
+ a1_th0 a1_th1 a1_th2 a1_th3 a1_th4 a1_th5 a1_th6 a1_ths a1_of0 a1_of1 a1_of2 a1_of3 a1_of4 a1_of5 a1_ofs
+ a2_th0 a2_th1 a2_th2 a2_th3 a2_th4 a2_th5 a2_th6 a2_ths a2_of0 a2_of1 a2_of2 a2_of3 a2_of4 a2_of5 a2_ofs
+ a3_th0 a3_th1 a3_th2 a3_th3 a3_th4 a3_th5 a3_th6 a3_ths a3_of0 a3_of1 a3_of2 a3_of3 a3_of4 a3_of5 a3_ofs
+ ae_th0 ae_th1 ae_th2 ae_th3 ae_th4 ae_th5 ae_th6 ae_ths ae_of0 ae_of1 ae_of2 ae_of3 ae_of4 ae_of5 ae_ofs
+ b1_th0 b1_th1 b1_th2 b1_th3 b1_th4 b1_th5 b1_th6 b1_ths b1_of0 b1_of1 b1_of2 b1_of3 b1_of4 b1_of5 b1_ofs
+ b2_th0 b2_th1 b2_th2 b2_th3 b2_th4 b2_th5 b2_th6 b2_ths b2_of0 b2_of1 b2_of2 b2_of3 b2_of4 b2_of5 b2_ofs
+ b3_th0 b3_th1 b3_th2 b3_th3 b3_th4 b3_th5 b3_th6 b3_ths b3_of0 b3_of1 b3_of2 b3_of3 b3_of4 b3_of5 b3_ofs
+ be_th0 be_th1 be_th2 be_th3 be_th4 be_th5 be_th6 be_ths be_of0 be_of1 be_of2 be_of3 be_of4 be_of5 be_ofs
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 e0 e1 ck2
+ sap san sbp sbn vcc vdd vss
+ params: phase_ps=0 ctle_gain=0.45 ctle_zero=2.9e9

* TERMINATION AND FRONT END
rtp rxp ct 50
rtn rxn ct 50
vct ct vss 1.6
cpp rxp vss 200f
cpn rxn vss 200f
edin din vss rxp rxn 1
actle din sig ctle_filter
.model ctle_filter s_xfer(gain={ctle_gain} num_coeff=[{1/(6.2832*ctle_zero)} 1]
+ den_coeff=[{1/(6.2832*16e9)^2} {2/(6.2832*16e9)} 1])
esap sap vss sig vss 0.5
esan san vss sig vss -0.5
esbp sbp vss sig vss 0.5
esbn sbn vss sig vss -0.5

* SAMPLING CLOCK
bck ckdiff vss v=v(ck0)-v(ck180)
aclk [ckdiff] [ckd] clock_in
.model clock_in adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
aphase ckd cks phase_delay
.model phase_delay d_buffer(rise_delay={1p+phase_ps*1e-12} fall_delay={1p+phase_ps*1e-12})
ainv cks cksb clock_invert
.model clock_invert d_inverter(rise_delay=1p fall_delay=1p)

* SLICERS
xa1 sig cks ta1 a1_th0 a1_th1 a1_th2 a1_th3 a1_th4 a1_th5 a1_th6 a1_ths slicer_behavioural
xa2 sig cks ta2 a2_th0 a2_th1 a2_th2 a2_th3 a2_th4 a2_th5 a2_th6 a2_ths slicer_behavioural
xa3 sig cks ta3 a3_th0 a3_th1 a3_th2 a3_th3 a3_th4 a3_th5 a3_th6 a3_ths slicer_behavioural
xae sig cks tae ae_th0 ae_th1 ae_th2 ae_th3 ae_th4 ae_th5 ae_th6 ae_ths slicer_behavioural
xb1 sig cksb tb1 b1_th0 b1_th1 b1_th2 b1_th3 b1_th4 b1_th5 b1_th6 b1_ths slicer_behavioural
xb2 sig cksb tb2 b2_th0 b2_th1 b2_th2 b2_th3 b2_th4 b2_th5 b2_th6 b2_ths slicer_behavioural
xb3 sig cksb tb3 b3_th0 b3_th1 b3_th2 b3_th3 b3_th4 b3_th5 b3_th6 b3_ths slicer_behavioural
xbe sig cksb tbe be_th0 be_th1 be_th2 be_th3 be_th4 be_th5 be_th6 be_ths slicer_behavioural

* GRAY DECODERS
axa [ta1 ta3] alsb gray_xor
axb [tb1 tb3] blsb gray_xor
.model gray_xor d_xor(rise_delay=15p fall_delay=15p)

* DIVIDERS
ad4 d4n cks NULL NULL c4 d4n digital_flop
ad2 d2n c4 NULL NULL c2 d2n digital_flop
.model digital_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)

* DMX1
xm1 ta2 c4 am0 am1 demux_behavioural
xm2 alsb c4 al0 al1 demux_behavioural
xm3 tb2 c4 bm0 bm1 demux_behavioural
xm4 blsb c4 bl0 bl1 demux_behavioural
aea tae c4 NULL NULL ea NULL error_flop
aeb tbe c4 NULL NULL eb NULL error_flop
.model error_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0)

* DMX2
xn1 am0 c2 s0d s4d demux_behavioural
xn2 am1 c2 s2d s6d demux_behavioural
xn3 bm0 c2 s1d s5d demux_behavioural
xn4 bm1 c2 s3d s7d demux_behavioural
xn5 al0 c2 s8d s12d demux_behavioural
xn6 al1 c2 s10d s14d demux_behavioural
xn7 bl0 c2 s9d s13d demux_behavioural
xn8 bl1 c2 s11d s15d demux_behavioural
aea2 ea c2 NULL NULL e0d NULL digital_flop
aeb2 eb c2 NULL NULL e1d NULL digital_flop
ackout c2 ck2d clock_invert

* CML TO CMOS
aout [s0d s1d s2d s3d s4d s5d s6d s7d s8d s9d s10d s11d s12d s13d s14d s15d e0d e1d ck2d]
+ [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 e0 e1 ck2] cmos_out
.model cmos_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends rx_lane_behavioural

.subckt slicer_behavioural sig ck out b0 b1 b2 b3 b4 b5 b6 bs
bthr thr 0 v=(v(bs) > 0.6 ? 1 : -1) * 2m * ((v(b0) > 0.6) + 2*(v(b1) > 0.6) + 4*(v(b2) > 0.6)
+ + 8*(v(b3) > 0.6) + 16*(v(b4) > 0.6) + 32*(v(b5) > 0.6) + 64*(v(b6) > 0.6))
bcmp cmp 0 v=v(sig) > v(thr) ? 1 : 0
acmp [cmp] [cmpd] decision
.model decision adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aff cmpd ck NULL NULL out NULL sampler
.model sampler d_dff(clk_delay=35p set_delay=35p reset_delay=35p rise_delay=1p fall_delay=1p ic=0)
.ends slicer_behavioural

* a flip-flop on each edge of the clock, with the rising-edge output held by a latch to the falling edge
.subckt demux_behavioural d ck q0 q1
ainv ck ckb inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
af0 d ck NULL NULL m0 NULL flop
af1 d ckb NULL NULL q1 NULL flop
al0 m0 ckb NULL NULL q0 NULL latch
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model latch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.ends demux_behavioural
