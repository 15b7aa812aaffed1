.subckt slicer inp inn ckp ckn qp qn th0 th1 th2 th3 th4 th5 th6 ths of0 of1 of2 of3 of4 of5 ofs vbn vbdac vbcas vcc vss

* PREAMPLIFIER
* The threshold and trim currents are sunk at the emitters, so at the decision
* point both devices carry equal current and the threshold is exactly
* I*Rdeg/2, free of re.
XQp1 pan inp ep vss npn13G2 Nx=1 selft=0        ; two devices a side, each its own area draw
XQp2 pan inp ep vss npn13G2 Nx=1 selft=0
XQn1 pap inn en vss npn13G2 Nx=1 selft=0
XQn2 pap inn en vss npn13G2 Nx=1 selft=0
XRdp ep mid vss rppd w=1u l=1.31u              ; 406 ohm: one 4.93 uA unit gives 2 mV
XRdn en mid vss rppd w=1u l=1.31u
XQtp mid vbn etp vss npn13G2 Nx=3 selft=0
XRtp etp vss vss rppd w=1u l=5.3u m=3
XRlp vcc pap vss rppd w=1u l=2.06u             ; 600 ohm
XRln vcc pan vss rppd w=1u l=2.06u

* DAC CASCODES
* keep the DAC capacitance off the emitters; equal on both sides
XMcp ep vbcas cp vss sg13_hv_nmos w=36u l=0.45u ng=6
XMcn en vbcas cn vss sg13_hv_nmos w=36u l=0.45u ng=6
XMkp cp vbdac vss vss sg13_hv_nmos w=1.1u l=2.2u   ; half a DAC unit, 2.5 uA keeps each cascode on at code 0
XMkn cn vbdac vss vss sg13_hv_nmos w=1.1u l=2.2u

* THRESHOLD AND TRIM DACS
Xth cp cn th0 th1 th2 th3 th4 th5 th6 ths vbdac vcc vss thdac
Xof cp cn of0 of1 of2 of3 of4 of5 ofs vbdac vcc vss trimdac

* MASTER LATCH
* tracks while ckn is high, holds from the rising edge of ckp - ckn
XQmd1 mn pap cm1 vss npn13G2 Nx=1 selft=0
XQmd2 mn pap cm1 vss npn13G2 Nx=1 selft=0
XQmd3 mp pan cm1 vss npn13G2 Nx=1 selft=0
XQmd4 mp pan cm1 vss npn13G2 Nx=1 selft=0
XQmn1 mp pap pap vss npn13G2 Nx=2 selft=0     ; cancels the Cbc kick of XQmd1 and XQmd2 into the preamp
XQmn2 mn pan pan vss npn13G2 Nx=2 selft=0
XQmr1 mn mp cm2 vss npn13G2 Nx=1 selft=0       ; its offset counts in full at the input, so two a side
XQmr2 mn mp cm2 vss npn13G2 Nx=1 selft=0
XQmr3 mp mn cm2 vss npn13G2 Nx=1 selft=0
XQmr4 mp mn cm2 vss npn13G2 Nx=1 selft=0
XQmc1 cm1 ckn tm vss npn13G2 Nx=1 selft=0
XQmc2 cm2 ckp tm vss npn13G2 Nx=1 selft=0
XQmt tm vbn etm vss npn13G2 Nx=8 selft=0
XRmt etm vss vss rppd w=1u l=5.3u m=8
XRmp vcc mp vss rppd w=1u l=0.51u              ; 200 ohm: 0.16 V at 0.8 mA, forgets the last decision in 5 ps
XRmn vcc mn vss rppd w=1u l=0.51u

* SLAVE LATCH
XQsd1 qn mp cs1 vss npn13G2 Nx=1 selft=0
XQsd2 qp mn cs1 vss npn13G2 Nx=1 selft=0
XQsn1 qp mp mp vss npn13G2 Nx=1 selft=0       ; cancels the Cbc kick of XQsd1 into the master
XQsn2 qn mn mn vss npn13G2 Nx=1 selft=0
XQsr1 qn qp cs2 vss npn13G2 Nx=1 selft=0
XQsr2 qp qn cs2 vss npn13G2 Nx=1 selft=0
XQsc1 cs1 ckp ts vss npn13G2 Nx=1 selft=0
XQsc2 cs2 ckn ts vss npn13G2 Nx=1 selft=0
XQst ts vbn ets vss npn13G2 Nx=10 selft=0
XRst ets vss vss rppd w=1u l=5.3u m=10
XRsp vcc qp vss rppd w=1u l=0.82u              ; 280 ohm, 0.28 V at 1 mA
XRsn vcc qn vss rppd w=1u l=0.82u
XWqp qp vss cparasitic c=15f                   ; 100 um to the decoder
XWqn qn vss cparasitic c=15f                   ; 100 um

.ends slicer
