* tsura_res: the resonator network of Tsura, a differential modified inverting-coupled resonator
* (MICR) filter after "Miniaturized on-chip resonators using coupled inductors" (Section IV,
* Fig. 16): port - Cp - MICR1 - node N with Ck to ground - MICR2 - Cp - port, drawn as two mirrored
* copies, "p" (inp -> outp) and "n" (inn -> outn).
* Ports: inp inn (input, 100-ohm differential), outp outn (output), x1p x1n (MICR1's input-side
* open ends: pair A), x2p x2n (MICR2's output-side open ends: pair B), vdd (Rn's return), vss.
*
* Each MICR has two lines, P1 -> X1 and P2 -> X2, each split by the mid-line shunt C3 into L2 (port
* side) and L3 (open end); k = -0.9 between the matching segments of the two lines (both inductors
* written port -> open end, so the odd mode sees L - M = 1.9 L: inverting coupling, the paper's
* eq. (9)). C1 joins P1-P2 and X1-X2; C2 takes each open end to ground. MICR1's P2 and MICR2's P1
* are node N.
*
* Coils: the specification's lumped model, ideal L and K with a series R = wL/Q at 15 GHz, Q = 10,
* fixed over temperature (plain resistors, no tc), and the coils' own C1 and C2 as ideal capacitors.
* Resized against the pairs (the specification allows it): the customer's network (L2 = 450 pH,
* L3 = 100 pH, C2 = 25 fF) centres passively at 17.3 GHz. The pair's own capacitance (about 11 fF a
* side at 15 GHz) replaces part of C2 at the open ends where the pairs sit, so C2 there is 14 fF
* (c2x) and the node keeps the prototype's 25 fF; C2 stays 25 fF at the two inner open ends. The
* coils are scaled by 1.313 (L2 = 591 pH, L3 = 131 pH, the ratio kept) so that the Q-enhanced
* passband centres at 15.0 GHz at the -1 dB crossing (bench ngm_ac, tt, these netlists): f0 15.00 GHz,
* FBW 24.1 %, rejection at 30 GHz 38.2 dB. With c2x = 25 fF (re-centred, L x 1.272) it is 34.5 dB.
* Cp = 250 fF, Ck = 100 fF and C3 = 40 fF are the plan's values.
*
* Shunts: C2 (the coils' own capacitance to the substrate) is an ideal pair to vss. C3 and Ck are
* cap_cmim, each drawn as ONE floating capacitor of half the prototype's value between the + and -
* copies: the differential mode sees the full value on each side, at a quarter of the area of a
* pair to vss, and the common mode sees none of it (no common-mode resonance near the passband).
* cmim size: C = 1.5 fF/um2 * w * l + 0.04 fF/um * 2 (w + l) (cmim_core CJ, CJSW; checked by AC).
* Rn (rppd 0.5 x 40 um, 20.5 kOhm, design-review R2) gives the N island (MICR1's second line, MICR2's
* first line) its only DC path, to vdd; 0.05 mS on each side, which the model carries.
* Parameters: l2, l3 (coil segments), c2 (inner open ends), c2x (open ends at the pairs), cpa, cka,
* c3a (cmim sides); their defaults are the design.
.subckt tsura_res inp inn outp outn x1p x1n x2p x2n vdd vss
+ l2=591p l3=131p cpa=12.857u cka=5.72u c3a=3.598u c2=25f c2x=14f
.param rl2 = {6.283185*15g*l2/10}   $ series loss, Q = 10 at 15 GHz
.param rl3 = {6.283185*15g*l3/10}
.param c1 = 35f                     $ coils' own P1-P2 and X1-X2 capacitance

* ---- Cp, one a side: 250 fF (12.857 um square) sets the external Q and the FBW (eq. (22)-(24))
XCpip inp  a1p cap_cmim w={cpa} l={cpa}
XCpin inn  a1n cap_cmim w={cpa} l={cpa}
XCpop outp b2p cap_cmim w={cpa} l={cpa}
XCpon outn b2n cap_cmim w={cpa} l={cpa}

* ---- Ck between the resonators: 100 fF a side = one 50 fF floating cmim (5.72 um square);
*      with C3 it sets the coupling between the resonators (eq. (19) to (21))
XCk np nn cap_cmim w={cka} l={cka}

* ---- Rn: N+ and N- to vdd, rppd 0.5 um x 40 um = 20.5 kOhm (>= 20 kOhm, design-review R2)
XRnp vdd np vss rppd w=0.5u l=40u
XRnn vdd nn vss rppd w=0.5u l=40u

* ---- mid-line C3: 40 fF a side = one 20 fF floating cmim a line (3.598 um square); the plan's
*      value (Section IV). C3 = 30 fF, re-centred (L x 1.358), gives 46.8 dB at 30 GHz, FBW 22.8 %
*      and the crossing at 73.5 uA (ngm_ac, tt): an alternative, not taken in the first cut.
XC3a1 ma1p ma1n cap_cmim w={c3a} l={c3a}
XC3b1 mb1p mb1n cap_cmim w={c3a} l={c3a}
XC3a2 ma2p ma2n cap_cmim w={c3a} l={c3a}
XC3b2 mb2p mb2n cap_cmim w={c3a} l={c3a}


* ================= copy p =================
* MICR1: line a1 (a1p -> x1p, pair A), line b1 (np = N -> y1p)
L2a1p a1p r2a1p {l2}
R2a1p r2a1p ma1p {rl2}
L3a1p ma1p r3a1p {l3}
R3a1p r3a1p x1p {rl3}
C2a1p x1p vss {c2x}
L2b1p np r2b1p {l2}
R2b1p r2b1p mb1p {rl2}
L3b1p mb1p r3b1p {l3}
R3b1p r3b1p y1p {rl3}
C2b1p y1p vss {c2}
* MICR2: line a2 (np = N -> y2p), line b2 (b2p -> x2p, pair B)
L2a2p np r2a2p {l2}
R2a2p r2a2p ma2p {rl2}
L3a2p ma2p r3a2p {l3}
R3a2p r3a2p y2p {rl3}
C2a2p y2p vss {c2}
L2b2p b2p r2b2p {l2}
R2b2p r2b2p mb2p {rl2}
L3b2p mb2p r3b2p {l3}
R3b2p r3b2p x2p {rl3}
C2b2p x2p vss {c2x}
K2m1p L2a1p L2b1p -0.9
K3m1p L3a1p L3b1p -0.9
K2m2p L2a2p L2b2p -0.9
K3m2p L3a2p L3b2p -0.9
C1pm1p a1p np {c1}
C1xm1p x1p y1p {c1}
C1pm2p np b2p {c1}
C1xm2p y2p x2p {c1}

* ================= copy n =================
* MICR1: line a1 (a1n -> x1n, pair A), line b1 (nn = N -> y1n)
L2a1n a1n r2a1n {l2}
R2a1n r2a1n ma1n {rl2}
L3a1n ma1n r3a1n {l3}
R3a1n r3a1n x1n {rl3}
C2a1n x1n vss {c2x}
L2b1n nn r2b1n {l2}
R2b1n r2b1n mb1n {rl2}
L3b1n mb1n r3b1n {l3}
R3b1n r3b1n y1n {rl3}
C2b1n y1n vss {c2}
* MICR2: line a2 (nn = N -> y2n), line b2 (b2n -> x2n, pair B)
L2a2n nn r2a2n {l2}
R2a2n r2a2n ma2n {rl2}
L3a2n ma2n r3a2n {l3}
R3a2n r3a2n y2n {rl3}
C2a2n y2n vss {c2}
L2b2n b2n r2b2n {l2}
R2b2n r2b2n mb2n {rl2}
L3b2n mb2n r3b2n {l3}
R3b2n r3b2n x2n {rl3}
C2b2n x2n vss {c2x}
K2m1n L2a1n L2b1n -0.9
K3m1n L3a1n L3b1n -0.9
K2m2n L2a2n L2b2n -0.9
K3m2n L3a2n L3b2n -0.9
C1pm1n a1n nn {c1}
C1xm1n x1n y1n {c1}
C1pm2n nn b2n {c1}
C1xm2n y2n x2n {c1}
.ends tsura_res
