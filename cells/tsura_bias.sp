*-----------------------------------------------------------------------------------------------
* tsura_bias.sp           PTAT beta-multiplier reference with start-up
*-----------------------------------------------------------------------------------------------
.subckt tsura_bias iout vdd vss

* NMOS pair, K = 8, weak inversion: I = n VT ln(K) / R
xm1    nb   nb  vss  vss  sg13_lv_nmos  w=40u   l=1u  ng=8      $ W/L = 40, VGS 0.23 V at 10 uA
+ as=9.1p  ad=7.6p  ps=53.64u  pd=43.04u
xm2    pb   nb  r    vss  sg13_lv_nmos  w=320u  l=1u  ng=64     $ 8 units of xm1; L = 1 um: 8.1 % over vdd
+ as=62.3p  ad=60.8p  ps=354.9u  pd=344.3u

* R
xr     r    vss vss  rppd  w=1u  l=30u                          $ 7.8 kohm: Iref 10.03 uA, tt

* PMOS mirror
xm3    nb   pb  vdd  vdd  sg13_lv_pmos  w=20u   l=2u  ng=4      $ VSG about 0.5 V; L = 2 um for matching
+ as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u
xm4    pb   pb  vdd  vdd  sg13_lv_pmos  w=20u   l=2u  ng=4
+ as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u

* output, 1:1
xm5    iout pb  vdd  vdd  sg13_lv_pmos  w=20u   l=2u  ng=4      $ VSD 0.75 V or more at every corner
+ as=5.3p  ad=3.8p  ps=32.12u  pd=21.52u

* estimated wire loads (schematic level)
Cwnb   nb   vss  5f                                             $ gates of xm1, xm2, xs5: about 50 um of Metal1
Cwpb   pb   vss  4f                                             $ gates of xm3 to xm5: about 40 um
Cwr    r    vss  2f                                             $ xm2's source to R: about 20 um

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
