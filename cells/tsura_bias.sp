*-----------------------------------------------------------------------------------------------
* tsura_bias.sp           PTAT beta-multiplier reference with start-up and power-down
*-----------------------------------------------------------------------------------------------
.subckt tsura_bias iout pd vdd vss
* pd high = off. The header cuts every branch of the loop from vdd: the mirror, xm2's leakage and the
* start-up's injection path (pb from xm4's diode into nb). The pull-up stack stays on vdd, so x
* stays high in power-down and the start-up fires on the release edge.

* NMOS pair, K = 8, weak inversion: I = n VT ln(K) / R
xm1    nb   nb  vss  vss  sg13_lv_nmos  w=40u   l=1u  ng=8      $ W/L = 40, VGS 0.23 V at 10 uA
+ as=9.1p  ad=7.6p  ps=53.64u  pd=43.04u
xm2    pb   nb  r    vss  sg13_lv_nmos  w=320u  l=1u  ng=64     $ 8 units of xm1; L = 1 um: 8.1 % over vdd
+ as=62.3p  ad=60.8p  ps=354.9u  pd=344.3u

* R
xr     r    vss vss  rppd  w=1u  l=30u                          $ 7.8 kohm: Iref 10.03 uA, tt

* PMOS mirror
xm3    nb   pb  vb   vdd  sg13_lv_pmos  w=20u   l=2u  ng=4      $ VSG about 0.5 V; L = 2 um for matching
+ as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
xm4    pb   pb  vb   vdd  sg13_lv_pmos  w=20u   l=2u  ng=4
+ as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u

* output, 1:1
xm5    iout pb  vb   vdd  sg13_lv_pmos  w=20u   l=2u  ng=4      $ VSD 0.75 V or more at every corner
+ as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u

* power-down
xph    vb   pd  vdd  vdd  sg13_lv_pmos  w=40u   l=0.5u  ng=8    $ header, vdd to the loop: 5.5 mV at 30 uA, tt (8u: 15 mV)
+ as=7.5p  ad=6.8p  ps=60u  pd=53u
xpn    nb   pd  vss  vss  sg13_lv_nmos  w=1u    l=0.5u          $ holds the loop off; 0.11 nA off at tt, L = 0.5 um
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpo    iout pd  vss  vss  sg13_lv_nmos  w=1u    l=0.5u          $ iin, and vg through RB, to vss; 0.15 nA off at tt
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* start-up: weak pull-up holds x high while nb is low
xs1    s1   vss vdd  vdd  sg13_lv_pmos  w=0.15u l=40u           $ 4 x 40 um: 19 to 57 nA, under 0.6 % of Iref
+ as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
xs2    s2   vss s1   vdd  sg13_lv_pmos  w=0.15u l=40u
+ as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
xs3    s3   vss s2   vdd  sg13_lv_pmos  w=0.15u l=40u
+ as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
xs4    x    vss s3   vdd  sg13_lv_pmos  w=0.15u l=40u
+ as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
xs5    x    nb  vss  vss  sg13_lv_nmos  w=5u    l=1u            $ 1/8 of xm1: pulls x low once running
+ as=1.7p  ad=1.7p  ps=10.68u  pd=10.68u
xstart pb   x   nb   vss  sg13_lv_nmos  w=1u    l=1u            $ injects pb into nb; off once running
+ as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends tsura_bias
