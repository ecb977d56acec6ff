*-----------------------------------------------------------------------------------------------
* tsura_ngm.sp            cross-coupled npn13G2 negative-gm cell
*-----------------------------------------------------------------------------------------------
.subckt tsura_ngm xp xn tailp tailn vdd vss

* collector feeds
XRfp   vdd   xp    vss    rppd      w=1u    l=3.5u       $ 969 ohm, 75 mV drop at the crossing
XRfn   vdd   xn    vss    rppd      w=1u    l=3.5u

* pair, one tail an emitter
XQ1    xp    xn    tailp  vss  npn13G2  Nx=1             $ 60 to 130 uA, far below peak fT
XQ2    xn    xp    tailn  vss  npn13G2  Nx=1

* Re-Ce between the emitters: the loop has no gain at DC, so the pair cannot latch.
XRe1   tailp ea    vss    rppd      w=10u   l=2.2u       $ 64 ohm a side, input P1dB -18.4 dBm
XCe    ea    eb    cap_cmim         w=5.1u  l=5.1u       $ 39.8 fF: stable with the ports open (Cp gone from x)
XRe2   eb    tailn vss    rppd      w=10u   l=2.2u

.ends tsura_ngm
