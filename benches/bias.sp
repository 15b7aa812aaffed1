* bias: tail copies over temperature and supply
xb iref vbn ibdac ibpi vcc 0 bias
vcc vcc 0 {vcc}
iref vcc iref 100u
rdac vcc ibdac 2k
rpi vcc ibpi 2k

* tails of 1 and 10 units held at 0.3 V
vt1 t1 0 0.3
xq1 t1 vbn e1 0 npn13G2 Nx=1
xr1 e1 0 0 rppd w=1u l=5.3u
vt10 t10 0 0.3
xq10 t10 vbn e10 0 npn13G2 Nx=10
xr10 e10 0 0 rppd w=1u l=5.3u m=10

.control
op
let i1 = -i(vt1)*1e6
let i10 = -i(vt10)*1e6
let idac = (v(vcc)-v(ibdac))/2k*1e6
echo "tail1_ua = $&i1"
echo "tail10_ua = $&i10"
echo "ibdac_ua = $&idac"
echo "vbn_v = $&v(vbn)"
.endc
.end
