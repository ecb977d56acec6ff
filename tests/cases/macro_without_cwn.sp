*-----------------------------------------------------------------------------------------------
* macro_without_cwn.sp    the macro level with its wire load at N left out
*-----------------------------------------------------------------------------------------------
.subckt tsura inp inn outp outn code4 code3 code2 code1 code0 pd vdd vss

* Keep Xbias the first instance: ngspice draws mismatch in instance order, and the startup
* bench's lone tsura_bias must draw the same reference.
Xbias  iref pd vdd vss                                             tsura_bias
Xcore  x1p x1n x2p x2n iref code4 code3 code2 code1 code0 vdd vss  tsura_core
Xres   inp inn outp outn a1p a1n b2p b2n f1p f1n f2p f2n np nn
+      ma1p ma1n mb1p mb1n ma2p ma2n mb2p mb2n vdd vss             tsura_res

* coils, one a resonator and copy: line f (port side, mid tap, open end), then line n
Xm1p   a1p  ma1p  x1p   np  mb1p  y1p  vss                         tsura_coil   $ resonator 1
Xm1n   a1n  ma1n  x1n   nn  mb1n  y1n  vss                         tsura_coil
Xm2p   b2p  mb2p  x2p   np  ma2p  y2p  vss                         tsura_coil   $ resonator 2
Xm2n   b2n  mb2n  x2n   nn  ma2n  y2n  vss                         tsura_coil

* feed coils, through Rd to the port-side feeds: the pairs' collector current flows on through
* line f to x1 and x2
Xf1    f1p  f1n  vdd  vss                                          tsura_feed   $ resonator 1
Xf2    f2p  f2n  vdd  vss                                          tsura_feed   $ resonator 2

* estimated wire loads between the blocks: the iref line, and the wires from the resonator
* block's pins to the coils' terminals
.param cwa = 2f                     $ Cp's pin to the coil's port side: about 20 um of Metal5, 0.1 fF/um
.param cwm = 1f                     $ C3's pin to the coil's mid tap: about 10 um
.param cwf = 2f                     $ Rd's pin to the feed coil: about 20 um
Cwiref iref  vss  10f               $ iref line, bias to core: about 100 um of Metal2 at 0.1 fF/um
Cwa1p  a1p   vss  {cwa}
Cwa1n  a1n   vss  {cwa}
Cwb2p  b2p   vss  {cwa}
Cwb2n  b2n   vss  {cwa}
Cwf1p  f1p   vss  {cwf}
Cwf1n  f1n   vss  {cwf}
Cwf2p  f2p   vss  {cwf}
Cwf2n  f2n   vss  {cwf}
Cwma1p ma1p  vss  {cwm}
Cwma1n ma1n  vss  {cwm}
Cwmb1p mb1p  vss  {cwm}
Cwmb1n mb1n  vss  {cwm}
Cwma2p ma2p  vss  {cwm}
Cwma2n ma2n  vss  {cwm}
Cwmb2p mb2p  vss  {cwm}
Cwmb2n mb2n  vss  {cwm}

.ends tsura
