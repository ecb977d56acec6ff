*-----------------------------------------------------------------------------------------------
* tsura_ngm.sp            cross-coupled npn13G2 negative-gm cell
*-----------------------------------------------------------------------------------------------
.subckt tsura_ngm xp xn tail vss

* The collectors are fed by the feed coils at the macro level, with no resistor's drop: each
* emitter sits about a VBE under vdd. The feed's DC resistance (coil, Rd and line, about 160 ohm a
* side) holds the loop gain at DC near 0.3 at code 31, so the pair cannot latch although its
* emitters are joined.

* pair
XQ1    xp    xn    ep     vss  npn13G2  Nx=1             $ 20 to 123 uA a device, far below peak fT
XQ2    xn    xp    en     vss  npn13G2  Nx=1

* degeneration, to the common tail: the tail's capacitance sits at the pair's virtual ground
XRe1   ep    tail  vss    rppd      w=2u    l=1.4u       $ 215 ohm a side: P1dB -14.9 dBm, steps 0.10 to 0.32 dB
XRe2   en    tail  vss    rppd      w=2u    l=1.4u

.ends tsura_ngm
