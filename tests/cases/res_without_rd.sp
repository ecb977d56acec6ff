*-----------------------------------------------------------------------------------------------
* res_without_rd.sp       the resonator cell with Rd's size left out
*-----------------------------------------------------------------------------------------------
.subckt tsura_res inp inn outp outn a1p a1n b2p b2n f1p f1n f2p f2n np nn
+ ma1p ma1n mb1p mb1n ma2p ma2n mb2p mb2n vdd vss
+ cpa=12.857u cka=5.72u c3a=3.598u
* pins where the coils attach: feeds a1 and b2, the feed coils' ends f1 and f2, the island N,
* the lines' mid taps
.param rnw = 0.5u                   $ Rn: 20.5 kohm of rppd, 0.05 mS a side
.param rnl = 40u
.param cwa = 2f                     $ wire, Cp to coil: about 20 um of Metal5, 0.1 fF/um
.param cwn = 4f                     $ wire at N: Ck, Rn and two coils, about 40 um
.param cwm = 1f                     $ wire, C3 to the coil's mid tap: about 10 um
.param cwf = 2f                     $ wire, Rd to the feed coil: about 20 um

* Cp, one a side
XCpip  inp   a1p   cap_cmim  w={cpa}  l={cpa}         $ 250 fF: external Q and FBW
XCpin  inn   a1n   cap_cmim  w={cpa}  l={cpa}
XCpop  outp  b2p   cap_cmim  w={cpa}  l={cpa}
XCpon  outn  b2n   cap_cmim  w={cpa}  l={cpa}

* Ck between the resonators, floating between the copies
XCk    np    nn    cap_cmim  w={cka}  l={cka}         $ 50 fF floating = 100 fF a side

* Rn: the N island's only DC path
XRnp   vdd   np    vss  rppd  w={rnw}  l={rnl}         $ 20.5 kohm, 0.05 mS a side
XRnn   vdd   nn    vss  rppd  w={rnw}  l={rnl}

* Rd, in series with each half of a feed coil: with the coil's own loss it damps the coil's
* differential mode with the feed node's capacitance (near 5 GHz), which grows with both ports open
* and the coil alone (Q = 10)
XRd1p  f1p   a1p   vss  rppd  w={rdw}  l={rdl}         $ 90 ohm: the feed's Q about 4 at 15 GHz
XRd1n  f1n   a1n   vss  rppd  w={rdw}  l={rdl}
XRd2p  f2p   b2p   vss  rppd  w={rdw}  l={rdl}
XRd2n  f2n   b2n   vss  rppd  w={rdw}  l={rdl}

* mid-line C3, floating between the copies
XC3a1  ma1p  ma1n  cap_cmim  w={c3a}  l={c3a}         $ 20 fF floating = 40 fF a side
XC3b1  mb1p  mb1n  cap_cmim  w={c3a}  l={c3a}
XC3a2  ma2p  ma2n  cap_cmim  w={c3a}  l={c3a}
XC3b2  mb2p  mb2n  cap_cmim  w={c3a}  l={c3a}

* estimated wire loads (values above)
Cwa1p  a1p   vss   {cwa}
Cwa1n  a1n   vss   {cwa}
Cwb2p  b2p   vss   {cwa}
Cwb2n  b2n   vss   {cwa}
Cwf1p  f1p   vss   {cwf}
Cwf1n  f1n   vss   {cwf}
Cwf2p  f2p   vss   {cwf}
Cwf2n  f2n   vss   {cwf}
Cwnp   np    vss   {cwn}
Cwnn   nn    vss   {cwn}
Cwma1p ma1p  vss   {cwm}
Cwma1n ma1n  vss   {cwm}
Cwmb1p mb1p  vss   {cwm}
Cwmb1n mb1n  vss   {cwm}
Cwma2p ma2p  vss   {cwm}
Cwma2n ma2n  vss   {cwm}
Cwmb2p mb2p  vss   {cwm}
Cwmb2n mb2n  vss   {cwm}

.ends tsura_res
