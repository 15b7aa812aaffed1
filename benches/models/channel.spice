* Board link between two packaged parts: transmitter package, board stripline, via with
* a back-drilled stub, AC-coupling capacitors and receiver package. The loss of each line
* sits in a short ladder whose own delay is kept to a few picoseconds, and the rest of
* the flight delay is carried by ideal coupled T lines behind it.

.subckt channel tp tn rp rn
xpkgtx tp tn p1 n1 ch_package len=15   ; mm
xbgatx p1 n1 p2 n2 ch_bga
xboard p2 n2 p3 n3 ch_board len=177    ; mm, sets the channel's own SDD21 to 7.0 dB at 8 GHz
xvia p3 n3 p4 n4 ch_via
xac p4 n4 p5 n5 ch_accap
xbgarx p5 n5 p6 n6 ch_bga
xpkgrx p6 n6 rp rn ch_package len=15
.ends channel

* PACKAGE
* Build-up substrate stripline, 25 um by 15 um copper, er 3.3 (6.06 ps/mm), tan d 0.008.
* Branches fitted from 10 MHz to 40 GHz to R = sqrt(rdc^2 + kr^2 f), with kr sqrt(f)
* 1.0 ohm/mm at 8 GHz, and to G = 2 pi f C tan d.
.subckt ch_package ap an bp bn params: len=15
x1 ap an p1 n1 ch_package_cell len={len/2}
x2 p1 n1 p2 n2 ch_package_cell len={len/2}
xd p2 n2 bp bn ch_coupled_delay td={len*6.06e-12-4e-12} zodd=50 zeven=60  ; less 4 ps in the cells
.ends ch_package

.subckt ch_package_cell ap an bp bn params: len=1
x1 ap an bp bn ch_loss_cell len={len} tau=2e-12 zodd=50 zeven=60 rdc=45.9e-3
+ rs1=18.6e-3 ls1=295e-12 rs2=45.9e-3 ls2=146e-12 rs3=125e-3 ls3=79.7e-12
+ rs4=286e-3 ls4=36.5e-12 rs5=617e-3 ls5=15.7e-12 rs6=1.73 ls6=8.81e-12
+ gd1=6.13e-6 cd1=1.63e-15 gd2=14.3e-6 cd2=0.756e-15
+ gd3=104e-6 cd3=1.11e-15 gd4=566e-6 cd4=1.20e-15
.ends ch_package_cell

* BOARD
* Low-loss laminate stripline, 150 um by 17 um copper, er 3.4 (6.15 ps/mm), tan d 0.004.
* Fitted as the package, with kr sqrt(f) 0.2 ohm/mm at 8 GHz, which includes the
* roughness of low-profile foil.
.subckt ch_board ap an bp bn params: len=150
x1 ap an p1 n1 ch_board_cell len={len/4}
x2 p1 n1 p2 n2 ch_board_cell len={len/4}
x3 p2 n2 p3 n3 ch_board_cell len={len/4}
x4 p3 n3 p4 n4 ch_board_cell len={len/4}
xd p4 n4 bp bn ch_coupled_delay td={len*6.15e-12-8e-12} zodd=50 zeven=55  ; less 8 ps in the cells
.ends ch_board

.subckt ch_board_cell ap an bp bn params: len=1
x1 ap an bp bn ch_loss_cell len={len} tau=2e-12 zodd=50 zeven=55 rdc=6.70e-3
+ rs1=4.82e-3 ls1=76.7e-12 rs2=9.74e-3 ls2=31.0e-12 rs3=25.6e-3 ls3=16.3e-12
+ rs4=57.3e-3 ls4=7.29e-12 rs5=124e-3 ls5=3.15e-12 rs6=346e-3 ls6=1.76e-12
+ gd1=3.11e-6 cd1=0.825e-15 gd2=7.23e-6 cd2=0.384e-15
+ gd3=52.9e-6 cd3=0.561e-15 gd4=287e-6 cd4=0.609e-15
.ends ch_board_cell

* LOSSY CELL
* One pi cell of a coupled pair. len is the length in mm whose loss the cell carries, tau
* the delay it keeps. Per mm: rdc, skin branches rsK parallel lsK, dielectric branches of
* conductance gdK in series with cdK.
*
* The cell keeps 2 ps of L and C but carries the R and G of many millimetres, so a plain
* RLGC cell is far from matched (|S11| near 0.13 for the board). Half of each loss is
* placed in series and half in shunt, each half with its dual (z = z0^2 y). The cell then
* stays at zodd at every frequency, and the differential loss is still R/(2 z0) + G z0/2.
.subckt ch_loss_cell ap an bp bn params: len=1 tau=2e-12 zodd=50 zeven=55 rdc=0
+ rs1=0 ls1=1 rs2=0 ls2=1 rs3=0 ls3=1 rs4=0 ls4=1 rs5=0 ls5=1 rs6=0 ls6=1
+ gd1=0 cd1=0 gd2=0 cd2=0 gd3=0 cd3=0 gd4=0 cd4=0
lp ap mp {tau*(zodd+zeven)/2}
ln an mn {tau*(zodd+zeven)/2}
kpn lp ln {(zeven-zodd)/(zeven+zodd)}
cga ap 0 {tau/zeven/2}
cgb bp 0 {tau/zeven/2}
cha an 0 {tau/zeven/2}
chb bn 0 {tau/zeven/2}
cma ap an {tau*(1/zodd-1/zeven)/4}
cmb bp bn {tau*(1/zodd-1/zeven)/4}
xp mp bp ap ch_line_loss len={len} z0={zodd} rdc={rdc}
+ rs1={rs1} ls1={ls1} rs2={rs2} ls2={ls2} rs3={rs3} ls3={ls3}
+ rs4={rs4} ls4={ls4} rs5={rs5} ls5={ls5} rs6={rs6} ls6={ls6}
+ gd1={gd1} cd1={cd1} gd2={gd2} cd2={cd2} gd3={gd3} cd3={cd3} gd4={gd4} cd4={cd4}
xn mn bn an ch_line_loss len={len} z0={zodd} rdc={rdc}
+ rs1={rs1} ls1={ls1} rs2={rs2} ls2={ls2} rs3={rs3} ls3={ls3}
+ rs4={rs4} ls4={ls4} rs5={rs5} ls5={ls5} rs6={rs6} ls6={ls6}
+ gd1={gd1} cd1={cd1} gd2={gd2} cd2={cd2} gd3={gd3} cd3={cd3} gd4={gd4} cd4={cd4}
.ends ch_loss_cell

* Loss of one line of the cell: series network from a to b, shunt halves at a0 (the cell
* input) and at b.
.subckt ch_line_loss a b a0 params: len=1 z0=50 rdc=0
+ rs1=0 ls1=1 rs2=0 ls2=1 rs3=0 ls3=1 rs4=0 ls4=1 rs5=0 ls5=1 rs6=0 ls6=1
+ gd1=0 cd1=0 gd2=0 cd2=0 gd3=0 cd3=0 gd4=0 cd4=0

* SERIES: DC, HALF SKIN, DUAL OF HALF DIELECTRIC
r0 a s0 {rdc*len}
rs1 s0 s1 {rs1*len/2}
ls1 s0 s1 {ls1*len/2}
rs2 s1 s2 {rs2*len/2}
ls2 s1 s2 {ls2*len/2}
rs3 s2 s3 {rs3*len/2}
ls3 s2 s3 {ls3*len/2}
rs4 s3 s4 {rs4*len/2}
ls4 s3 s4 {ls4*len/2}
rs5 s4 s5 {rs5*len/2}
ls5 s4 s5 {ls5*len/2}
rs6 s5 s6 {rs6*len/2}
ls6 s5 s6 {ls6*len/2}
rd1 s6 s7 {z0*z0*gd1*len/2}
ld1 s6 s7 {z0*z0*cd1*len/2}
rd2 s7 s8 {z0*z0*gd2*len/2}
ld2 s7 s8 {z0*z0*cd2*len/2}
rd3 s8 s9 {z0*z0*gd3*len/2}
ld3 s8 s9 {z0*z0*cd3*len/2}
rd4 s9 b {z0*z0*gd4*len/2}
ld4 s9 b {z0*z0*cd4*len/2}

* SHUNT, HALF THE CELL LENGTH AT EACH END
xa a0 ch_shunt_loss len={len/2} z0={z0}
+ rs1={rs1} ls1={ls1} rs2={rs2} ls2={ls2} rs3={rs3} ls3={ls3}
+ rs4={rs4} ls4={ls4} rs5={rs5} ls5={ls5} rs6={rs6} ls6={ls6}
+ gd1={gd1} cd1={cd1} gd2={gd2} cd2={cd2} gd3={gd3} cd3={cd3} gd4={gd4} cd4={cd4}
xb b ch_shunt_loss len={len/2} z0={z0}
+ rs1={rs1} ls1={ls1} rs2={rs2} ls2={ls2} rs3={rs3} ls3={ls3}
+ rs4={rs4} ls4={ls4} rs5={rs5} ls5={ls5} rs6={rs6} ls6={ls6}
+ gd1={gd1} cd1={cd1} gd2={gd2} cd2={cd2} gd3={gd3} cd3={cd3} gd4={gd4} cd4={cd4}
.ends ch_line_loss

* HALF DIELECTRIC, DUAL OF HALF SKIN
.subckt ch_shunt_loss a params: len=1 z0=50
+ rs1=0 ls1=1 rs2=0 ls2=1 rs3=0 ls3=1 rs4=0 ls4=1 rs5=0 ls5=1 rs6=0 ls6=1
+ gd1=0 cd1=0 gd2=0 cd2=0 gd3=0 cd3=0 gd4=0 cd4=0
rg1 a g1 {2/(gd1*len)}
cg1 g1 0 {cd1*len/2}
rg2 a g2 {2/(gd2*len)}
cg2 g2 0 {cd2*len/2}
rg3 a g3 {2/(gd3*len)}
cg3 g3 0 {cd3*len/2}
rg4 a g4 {2/(gd4*len)}
cg4 g4 0 {cd4*len/2}
rk1 a k1 {2*z0*z0/(rs1*len)}
ck1 k1 0 {ls1*len/(2*z0*z0)}
rk2 a k2 {2*z0*z0/(rs2*len)}
ck2 k2 0 {ls2*len/(2*z0*z0)}
rk3 a k3 {2*z0*z0/(rs3*len)}
ck3 k3 0 {ls3*len/(2*z0*z0)}
rk4 a k4 {2*z0*z0/(rs4*len)}
ck4 k4 0 {ls4*len/(2*z0*z0)}
rk5 a k5 {2*z0*z0/(rs5*len)}
ck5 k5 0 {ls5*len/(2*z0*z0)}
rk6 a k6 {2*z0*z0/(rs6*len)}
ck6 k6 0 {ls6*len/(2*z0*z0)}
.ends ch_shunt_loss

* COUPLED DELAY
* Lossless pair of equal mode velocities: each line carries the even mode to ground,
* and the line between them adds the odd-mode admittance 1/zodd - 1/zeven.
.subckt ch_coupled_delay ap an bp bn params: td=1e-9 zodd=50 zeven=55
tp ap 0 bp 0 z0={zeven} td={td} rel=10
tn an 0 bn 0 z0={zeven} td={td} rel=10
tm ap an bp bn z0={2/(1/zodd-1/zeven)} td={td} rel=10
.ends ch_coupled_delay

* TRANSITIONS
* Ball, pad and via from the package to the inner layer, compensated to 50 ohm
* (sqrt(0.4n/160f)) and 8 ps.
.subckt ch_bga ap an bp bn
cpa ap 0 80f
lp ap bp 0.4n
cpb bp 0 80f
cna an 0 80f
ln an bn 0.4n
cnb bn 0 80f
.ends ch_bga

* Via from the board stripline up to the capacitor layer. Back-drilling leaves 0.35 mm
* of stub (3 ps), so its quarter-wave notch lies near 83 GHz and below 40 GHz it is a
* small capacitive step. 1 ohm stands for the stub's barrel and radiation loss.
.subckt ch_via ap an bp bn
rsp ap sp 1
tsp sp 0 ep 0 z0=45 td=3p rel=10
lp ap bp 0.25n   ; barrel to the top layer
cp bp 0 50f      ; top pad
rsn an sn 1
tsn sn 0 en 0 z0=45 td=3p rel=10
ln an bn 0.25n
cn bn 0 50f
.ends ch_via

* 0201 coupling capacitor on pads over a ground void, 50 ohm (sqrt(0.2n/80f)).
.subckt ch_accap ap an bp bn
cpa ap 0 40f
lp ap xp 0.2n      ; mounted ESL
rp xp yp 20m       ; ESR
cp yp bp 100n      ; 16 kHz corner into 100 ohm, far below the PRBS7 content
cpb bp 0 40f
cna an 0 40f
ln an xn 0.2n
rn xn yn 20m
cn yn bn 100n
cnb bn 0 40f
.ends ch_accap
