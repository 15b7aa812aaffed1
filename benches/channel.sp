* channel: SDD21 and single-symbol pulse response, bench transmitter to 50 ohm loads
* The channel's own loss is taken with cdie = 0; the 200 fF of the transmitter and the receiver
* pads belong to the dies, and the pulse response keeps them.
.include benches/models/tx.spice
.include benches/models/channel.spice
.param cdie=200f

* SOURCE
* Outer-level pulse of one UI from t0 = 100 ps, 25 ps linear ramps (15 ps 20-80 %).
* Open circuit, so 400 mV differential reaches a matched load.
vdp dp 0 dc 0 ac 0.5 pwl(0 0 100p 0 125p 0.4 162.5p 0.4 187.5p 0)
vdn dn 0 dc 0 ac -0.5 pwl(0 0 100p 0 125p -0.4 162.5p -0.4 187.5p 0)
xtx dp dn tp tn 0 tx cpad={cdie}

xch tp tn rp rn channel

* LOAD
rlp rp 0 50
clp rp 0 {cdie}  ; pad capacitance of the receiver
rln rn 0 50
cln rn 0 {cdie}

.control
set num_threads=1
option noinit
ac lin 4000 10meg 40g
let loss = -db(2*(v(rp)-v(rn)))
meas ac dies_8g find loss at=8g
echo "loss_8g_with_dies_db = $&dies_8g"
alterparam cdie=0
reset
ac lin 4000 10meg 40g
let loss = -db(2*(v(rp)-v(rn)))
meas ac loss_10meg find loss at=10meg
meas ac loss_4g find loss at=4g
meas ac loss_8g find loss at=8g
meas ac loss_16g find loss at=16g
echo "loss_10meg_db = $&loss_10meg"
echo "loss_4g_db = $&loss_4g"
echo "loss_8g_db = $&loss_8g"
echo "loss_16g_db = $&loss_16g"
alterparam cdie=200f
reset
tran 0.5p 12n 0 1p
let vd = v(rp)-v(rn)
meas tran main_v max vd
meas tran main_t max_at vd
let main_mv = main_v*1e3
let main_ps = main_t*1e12
echo "pulse_main_mv = $&main_mv"
echo "pulse_main_ps = $&main_ps"
.endc
.end
