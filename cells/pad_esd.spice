.subckt pad_esd pad vcc vss

* PAD
* 80 um square on the two top metals with nothing drawn below it, plus the short run
* to the diodes (estimate)
xcpad pad vss cparasitic c=80f
xwire pad vss cparasitic c=8f                 ; 50 um to the termination and CTLE1, estimate

* ESD
* The pad rests near 1.6 V, above vdd, so the up diode goes to vcc.
xdup vcc pad vss diodevdd_2kv
xddn vcc pad vss diodevss_2kv

.ends pad_esd
