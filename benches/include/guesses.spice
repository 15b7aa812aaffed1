* Operating point guesses for the front end with the slicer load (benches/include/frontend.spice),
* for the benches that start from an operating point (ctle, rl).
*
* At ff_cold, Newton from zero puts a NaN into the self-heating of the bias HBTs with this load,
* and no continuation method recovers. These guesses are the tt operating point of the ctle
* deck, and the slicer DAC chain (emitters, cascodes, DAC sums) is the part that cannot be left
* out. At the other corners they send the first Newton run into gmin stepping for over 30
* minutes, so they apply at ff_cold only. A uic transient takes nodesets as its initial state,
* so a bench that powers up from zero supplies must not include them.
.if (vcc > 2.6)
.nodeset v(iref)=1.69 v(vbn)=0.93 v(ibdac)=1.28 v(ibpi)=2.30 v(vbdac)=0.81 v(vbcas)=1.50
.nodeset v(xbias.cref)=1.40 v(xbias.eref)=0.143 v(xbias.cbh)=2.36 v(xbias.edac)=0.143 v(xbias.cpi)=1.45 v(xbias.epi)=0.143
.nodeset v(xdacbias.dsense)=0.81 v(xdacbias.csense)=1.50 v(xdacbias.xr)=0.458 v(xdacbias.tail)=1.18 v(xdacbias.tailbias)=0.068 v(xdacbias.copy)=0.061
.nodeset v(xdacbias.idle)={vcc} v(xdacbias.tailsrc)={vcc} v(xdacbias.pullgate)={vcc}
.nodeset v(rxp)=1.71 v(rxn)=1.71 v(m1p)=1.95 v(m1n)=1.95 v(oap)=2.15 v(oan)=2.15 v(obp)=2.15 v(obn)=2.15
.nodeset v(xa1.ep)=1.35 v(xa1.en)=1.35 v(xa1.mid)=1.30 v(xa1.cp)=0.58 v(xa1.cn)=0.58 v(xa1.xth.sum)=0.57 v(xa1.xof.sum)=0.58
.nodeset v(xa2.ep)=1.35 v(xa2.en)=1.35 v(xa2.mid)=1.30 v(xa2.cp)=0.58 v(xa2.cn)=0.58 v(xa2.xth.sum)=0.57 v(xa2.xof.sum)=0.58
.nodeset v(xa3.ep)=1.35 v(xa3.en)=1.35 v(xa3.mid)=1.30 v(xa3.cp)=0.58 v(xa3.cn)=0.58 v(xa3.xth.sum)=0.57 v(xa3.xof.sum)=0.58
.nodeset v(xae.ep)=1.35 v(xae.en)=1.35 v(xae.mid)=1.30 v(xae.cp)=0.58 v(xae.cn)=0.58 v(xae.xth.sum)=0.57 v(xae.xof.sum)=0.58
.nodeset v(xb1.ep)=1.35 v(xb1.en)=1.35 v(xb1.mid)=1.30 v(xb1.cp)=0.58 v(xb1.cn)=0.58 v(xb1.xth.sum)=0.57 v(xb1.xof.sum)=0.58
.nodeset v(xb2.ep)=1.35 v(xb2.en)=1.35 v(xb2.mid)=1.30 v(xb2.cp)=0.58 v(xb2.cn)=0.58 v(xb2.xth.sum)=0.57 v(xb2.xof.sum)=0.58
.nodeset v(xb3.ep)=1.35 v(xb3.en)=1.35 v(xb3.mid)=1.30 v(xb3.cp)=0.58 v(xb3.cn)=0.58 v(xb3.xth.sum)=0.57 v(xb3.xof.sum)=0.58
.nodeset v(xbe.ep)=1.35 v(xbe.en)=1.35 v(xbe.mid)=1.30 v(xbe.cp)=0.58 v(xbe.cn)=0.58 v(xbe.xth.sum)=0.57 v(xbe.xof.sum)=0.58
.endif
