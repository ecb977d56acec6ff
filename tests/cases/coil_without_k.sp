*-----------------------------------------------------------------------------------------------
* coil_without_k.sp       the coil cell with its coupling parameter k left out
*-----------------------------------------------------------------------------------------------
.subckt tsura_coil pf mf xf pn mn xn vss
.param l2  = 621p
.param l3  = 138p
.param rl2 = {6.283185*15g*l2/10}   $ coil loss, Q = 10 at 15 GHz
.param rl3 = {6.283185*15g*l3/10}
.param c1  = 35f
.param c2  = 25f
.param c2x = 2f

L2f    pf     r2f    {l2}
R2f    r2f    mf     {rl2}
L3f    mf     r3f    {l3}
R3f    r3f    xf     {rl3}
C2f    xf     vss    {c2x}
L2n    pn     r2n    {l2}
R2n    r2n    mn     {rl2}
L3n    mn     r3n    {l3}
R3n    r3n    xn     {rl3}
C2n    xn     vss    {c2}
C1p    pf     pn     {c1}
C1x    xf     xn     {c1}
.ends tsura_coil
