*-----------------------------------------------------------------------------------------------
* tsura_res.sp            resonator network's kit devices: Cp, Ck, C3, Rn, Rd
*-----------------------------------------------------------------------------------------------
.subckt tsura_res inp inn outp outn a1p a1n b2p b2n f1p f1n f2p f2n np nn
+ ma1p ma1n mb1p mb1n ma2p ma2n mb2p mb2n vdd vss
+ cpa=12.855u cka=5.72u c3a=3.6u
* pins where the coils attach: feeds a1 and b2, the feed coils' ends f1 and f2, the island N,
* the lines' mid taps (the wires from these pins to the coils are loads of the macro level)
.param rnw = 0.5u                   $ Rn: 20.5 kohm of rppd, 0.05 mS a side
.param rnl = 40u
.param rdw = 4u                     $ Rd: about 90 ohm of rppd a side
.param rdl = 1.1u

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


.ends tsura_res
