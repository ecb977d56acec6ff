*-----------------------------------------------------------------------------------------------
* tsura_res.sp            differential MICR resonator network, lumped coils
*-----------------------------------------------------------------------------------------------
.subckt tsura_res inp inn outp outn x1p x1n x2p x2n vdd vss
+ l2=621p l3=138p cpa=12.857u cka=5.72u c3a=3.598u c2=25f c2x=2f
* L2 and L3: the customer's 450 and 100 pH scaled by 1.38, which centres f0 at 15 GHz at tt
* against the extracted core with its bridges
.param rl2 = {6.283185*15g*l2/10}   $ coil loss, Q = 10 at 15 GHz
.param rl3 = {6.283185*15g*l3/10}
.param c1  = 35f                    $ coils' own P1-P2 and X1-X2 capacitance
.param k   = -0.9                   $ coupling of the two lines of each coil: inverting
.param rnw = 0.5u                   $ Rn: 20.5 kohm of rppd, 0.05 mS a side
.param rnl = 40u
.param cwa = 2f                     $ wire, Cp to coil: about 20 um of Metal5, 0.1 fF/um
.param cwn = 4f                     $ wire at N: Ck, Rn and two coils, about 40 um
.param cwm = 1f                     $ wire, C3 to the coil's mid tap: about 10 um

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

* ---- copy p
* MICR1: line a1 to pair A, line b1 from N
L2a1p  a1p    r2a1p  {l2}
R2a1p  r2a1p  ma1p   {rl2}
L3a1p  ma1p   r3a1p  {l3}
R3a1p  r3a1p  x1p    {rl3}
C2a1p  x1p    vss    {c2x}              $ 2 fF: the pair and its extracted wiring make up C2
L2b1p  np     r2b1p  {l2}
R2b1p  r2b1p  mb1p   {rl2}
L3b1p  mb1p   r3b1p  {l3}
R3b1p  r3b1p  y1p    {rl3}
C2b1p  y1p    vss    {c2}
* MICR2: line a2 from N, line b2 to pair B
L2a2p  np     r2a2p  {l2}
R2a2p  r2a2p  ma2p   {rl2}
L3a2p  ma2p   r3a2p  {l3}
R3a2p  r3a2p  y2p    {rl3}
C2a2p  y2p    vss    {c2}
L2b2p  b2p    r2b2p  {l2}
R2b2p  r2b2p  mb2p   {rl2}
L3b2p  mb2p   r3b2p  {l3}
R3b2p  r3b2p  x2p    {rl3}
C2b2p  x2p    vss    {c2x}
K2m1p  L2a1p  L2b1p  {k}
K3m1p  L3a1p  L3b1p  {k}
K2m2p  L2a2p  L2b2p  {k}
K3m2p  L3a2p  L3b2p  {k}
C1pm1p a1p    np     {c1}
C1xm1p x1p    y1p    {c1}
C1pm2p np     b2p    {c1}
C1xm2p y2p    x2p    {c1}

* ---- copy n
* MICR1: line a1 to pair A, line b1 from N
L2a1n  a1n    r2a1n  {l2}
R2a1n  r2a1n  ma1n   {rl2}
L3a1n  ma1n   r3a1n  {l3}
R3a1n  r3a1n  x1n    {rl3}
C2a1n  x1n    vss    {c2x}
L2b1n  nn     r2b1n  {l2}
R2b1n  r2b1n  mb1n   {rl2}
L3b1n  mb1n   r3b1n  {l3}
R3b1n  r3b1n  y1n    {rl3}
C2b1n  y1n    vss    {c2}
* MICR2: line a2 from N, line b2 to pair B
L2a2n  nn     r2a2n  {l2}
R2a2n  r2a2n  ma2n   {rl2}
L3a2n  ma2n   r3a2n  {l3}
R3a2n  r3a2n  y2n    {rl3}
C2a2n  y2n    vss    {c2}
L2b2n  b2n    r2b2n  {l2}
R2b2n  r2b2n  mb2n   {rl2}
L3b2n  mb2n   r3b2n  {l3}
R3b2n  r3b2n  x2n    {rl3}
C2b2n  x2n    vss    {c2x}
K2m1n  L2a1n  L2b1n  {k}
K3m1n  L3a1n  L3b1n  {k}
K2m2n  L2a2n  L2b2n  {k}
K3m2n  L3a2n  L3b2n  {k}
C1pm1n a1n    nn     {c1}
C1xm1n x1n    y1n    {c1}
C1pm2n nn     b2n    {c1}
C1xm2n y2n    x2n    {c1}
.ends tsura_res
