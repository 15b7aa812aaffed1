* Operating point guesses for the front end with the slicer load (benches/include/frontend.spice),
* for the benches that start from an operating point (ctle, rl).
*
* At ff_cold, Newton from zero puts a NaN into the self-heating of the bias HBTs with this
* load, and no continuation method recovers. These guesses are the settled tt state of the
* ctle deck after a 20 ns power-up transient, and the slicer DAC chain (emitters, cascodes,
* DAC sums) is the part that cannot be left out. With them the operating point converges at
* ff_cold. At tt, ss_hot and ss_cold it fails with or without them
* (doc/failures/frontend-op-slicer-dacs.rst), so they apply at ff_cold only. A uic transient
* takes nodesets as its initial state, so a bench that powers up from zero supplies must not
* include them.
.if (vcc > 2.6)
.nodeset v(iref)=1.695 v(vbn)=0.933 v(ibdac)=1.278 v(ibpi)=2.301 v(vbdac)=0.920 v(vbcas)=1.528
.nodeset v(xbias.cref)=1.400 v(xbias.eref)=0.143 v(xbias.cbh)=2.343 v(xbias.edac)=0.143 v(xbias.cpi)=1.449 v(xbias.epi)=0.143
.nodeset v(xdacbias.fgate)=1.750 v(xdacbias.cref)=1.563 v(xdacbias.sd)=0.589 v(xdacbias.uref)=0.920 v(xdacbias.tbias)=0.995
.nodeset v(xdacbias.ptail)=0.569 v(xdacbias.pg)=1.310 v(xdacbias.pgb)=1.377 v(xdacbias.cs)=0.511 v(xdacbias.xd)=0.488
.nodeset v(rxp)=1.709 v(rxn)=1.709 v(m1p)=1.954 v(m1n)=1.954 v(oap)=2.152 v(oan)=2.152 v(obp)=2.152 v(obn)=2.152
.nodeset v(xa1.ep)=1.347 v(xa1.en)=1.365 v(xa1.mid)=1.296 v(xa1.cp)=0.607 v(xa1.cn)=0.807 v(xa1.xth.sum)=0.592 v(xa1.xof.sum)=0.607
.nodeset v(xa2.ep)=1.370 v(xa2.en)=1.370 v(xa2.mid)=1.309 v(xa2.cp)=0.801 v(xa2.cn)=0.807 v(xa2.xth.sum)=0.801 v(xa2.xof.sum)=0.801
.nodeset v(xa3.ep)=1.365 v(xa3.en)=1.347 v(xa3.mid)=1.296 v(xa3.cp)=0.806 v(xa3.cn)=0.607 v(xa3.xth.sum)=0.592 v(xa3.xof.sum)=0.805
.nodeset v(xae.ep)=1.365 v(xae.en)=1.343 v(xae.mid)=1.294 v(xae.cp)=0.805 v(xae.cn)=0.588 v(xae.xth.sum)=0.570 v(xae.xof.sum)=0.805
.nodeset v(xb1.ep)=1.347 v(xb1.en)=1.365 v(xb1.mid)=1.296 v(xb1.cp)=0.607 v(xb1.cn)=0.807 v(xb1.xth.sum)=0.592 v(xb1.xof.sum)=0.607
.nodeset v(xb2.ep)=1.370 v(xb2.en)=1.370 v(xb2.mid)=1.309 v(xb2.cp)=0.801 v(xb2.cn)=0.807 v(xb2.xth.sum)=0.801 v(xb2.xof.sum)=0.801
.nodeset v(xb3.ep)=1.365 v(xb3.en)=1.347 v(xb3.mid)=1.296 v(xb3.cp)=0.806 v(xb3.cn)=0.607 v(xb3.xth.sum)=0.592 v(xb3.xof.sum)=0.805
.nodeset v(xbe.ep)=1.365 v(xbe.en)=1.343 v(xbe.mid)=1.294 v(xbe.cp)=0.805 v(xbe.cn)=0.588 v(xbe.xth.sum)=0.570 v(xbe.xof.sum)=0.805
.endif
