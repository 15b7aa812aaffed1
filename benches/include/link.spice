* The lane's bench transmitter and channel (benches/models), for the fe and pulse benches,
* with the launch time of their data. The bench drives the open-circuit sources from txp and
* txn to tapl and joins the channel's end, lkp and lkn, to the pads.

.include $ROOT/benches/models/tx.spice
.include $ROOT/benches/models/channel.spice

* LAUNCH
* The data waits for the slicer DAC gate line vbdac, which sets the preamplifier currents and
* so their input capacitance on CTLE2. A threshold current comes within 1 % 8.1 to 10.8 ns
* after the reference (dacbias bench, four corners), and at 12 ns vbdac and the preamplifier
* current of the error slicer are within 1 % of their values 20 ns later (fe, tt).
.param launch=12n

* TRANSMITTER AND CHANNEL
* The sources sit on a copy of the termination's centre-tap divider, so the channel's 100 nF
* coupling capacitors carry almost no charge while vcc comes up. A copy of the tap itself
* does not serve: through the channel the pads hold the tap at the copy's value of one flight
* earlier (doc/failures/frontend-link-tap.rst).
xrtapt vcc tapr 0 rppd w=1u l=7.19u           ; as term's xrtop
xrtapb tapr 0 0 rppd w=1u l=16.31u            ; as term's xrbot
etap tapl 0 tapr 0 1
xtx txp txn tp tn 0 tx
xchannel tp tn lkp lkn channel
