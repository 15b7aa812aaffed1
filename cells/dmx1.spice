.subckt dmx1 a_msbp a_msbn a_lsbp a_lsbn b_msbp b_msbn b_lsbp b_lsbn
+ a_errp a_errn b_errp b_errn ckip ckin ckqp ckqn
+ a_msb0p a_msb0n a_msb1p a_msb1n a_lsb0p a_lsb0n a_lsb1p a_lsb1n
+ b_msb0p b_msb0n b_msb1p b_msb1n b_lsb0p b_lsb0n b_lsb1p b_lsb1n
+ a_err0p a_err0n b_err0p b_err0n vbn vcc vss

* CLOCK SPINES
* bank A runs on Q and bank B on I, straight from the divider's followers
XWcip ckip vss cparasitic c=25f  ; 250 um
XWcin ckin vss cparasitic c=25f
XWcqp ckqp vss cparasitic c=25f
XWcqn ckqn vss cparasitic c=25f

* BANK A
* phase 0 is the flip-flop on the rising edge, phase 1 the latch that closes on the falling edge.
* A slicer and the decoder change a bank's data about 25 ps after its slicer edge, where the
* divider's I sits, so each bank is read on the phase 62.5 ps later: Q for bank A, I for bank B.
* The error streams skip the decoder and take the same phase as their bank's data.
XAm0m a_msbp a_msbn ckqn ckqp am0m_p am0m_n vbn vcc vss cml_latch units=6  ; 0.6 mA: 14 ps into dmx2
XAm0s am0m_p am0m_n ckqp ckqn a_msb0p a_msb0n vbn vcc vss cml_latch units=6
XAm1 a_msbp a_msbn ckqp ckqn a_msb1p a_msb1n vbn vcc vss cml_latch units=6
XAl0m a_lsbp a_lsbn ckqn ckqp al0m_p al0m_n vbn vcc vss cml_latch units=6
XAl0s al0m_p al0m_n ckqp ckqn a_lsb0p a_lsb0n vbn vcc vss cml_latch units=6
XAl1 a_lsbp a_lsbn ckqp ckqn a_lsb1p a_lsb1n vbn vcc vss cml_latch units=6
XAem a_errp a_errn ckqn ckqp aem_p aem_n vbn vcc vss cml_latch units=6
XAes aem_p aem_n ckqp ckqn a_err0p a_err0n vbn vcc vss cml_latch units=6

* BANK B
XBm0m b_msbp b_msbn ckin ckip bm0m_p bm0m_n vbn vcc vss cml_latch units=6
XBm0s bm0m_p bm0m_n ckip ckin b_msb0p b_msb0n vbn vcc vss cml_latch units=6
XBm1 b_msbp b_msbn ckip ckin b_msb1p b_msb1n vbn vcc vss cml_latch units=6
XBl0m b_lsbp b_lsbn ckin ckip bl0m_p bl0m_n vbn vcc vss cml_latch units=6
XBl0s bl0m_p bl0m_n ckip ckin b_lsb0p b_lsb0n vbn vcc vss cml_latch units=6
XBl1 b_lsbp b_lsbn ckip ckin b_lsb1p b_lsb1n vbn vcc vss cml_latch units=6
XBem b_errp b_errn ckin ckip bem_p bem_n vbn vcc vss cml_latch units=6
XBes bem_p bem_n ckip ckin b_err0p b_err0n vbn vcc vss cml_latch units=6

* OUTPUT WIRES
* 150 um to dmx2 on each output
XWam0p a_msb0p vss cparasitic c=15f
XWam0n a_msb0n vss cparasitic c=15f
XWam1p a_msb1p vss cparasitic c=15f
XWam1n a_msb1n vss cparasitic c=15f
XWal0p a_lsb0p vss cparasitic c=15f
XWal0n a_lsb0n vss cparasitic c=15f
XWal1p a_lsb1p vss cparasitic c=15f
XWal1n a_lsb1n vss cparasitic c=15f
XWbm0p b_msb0p vss cparasitic c=15f
XWbm0n b_msb0n vss cparasitic c=15f
XWbm1p b_msb1p vss cparasitic c=15f
XWbm1n b_msb1n vss cparasitic c=15f
XWbl0p b_lsb0p vss cparasitic c=15f
XWbl0n b_lsb0n vss cparasitic c=15f
XWbl1p b_lsb1p vss cparasitic c=15f
XWbl1n b_lsb1n vss cparasitic c=15f
XWaep a_err0p vss cparasitic c=15f
XWaen a_err0n vss cparasitic c=15f
XWbep b_err0p vss cparasitic c=15f
XWben b_err0n vss cparasitic c=15f

.ends dmx1
