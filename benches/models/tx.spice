* Bench transmitter output network. dp and dn carry the open-circuit levels of each
* side. 800 mVppd into a matched 100 ohm differential load needs 1.6 Vppd open circuit.

.subckt tx dp dn outp outn vss params: cpad=200f
rp dp outp 50     ; back termination
cp outp vss {cpad}  ; driver and pad capacitance
rn dn outn 50
cn outn vss {cpad}
.ends tx
