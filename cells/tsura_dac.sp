*-----------------------------------------------------------------------------------------------
* tsura_dac.sp            5-bit binary-weighted tail DAC, cascoded
*-----------------------------------------------------------------------------------------------
.subckt tsura_dac iin code4 code3 code2 code1 code0 tap tan tbp tbn vdd vss

* ---- input: Iref through RB, replica cascode, three units
XRB         iin  vg    vss  rppd  w=0.5u  l=42.6u  b=0        $ 22 kohm: units' VDS = Iref RB, PTAT
XMCI        vg   iin   xin  vss  sg13_lv_nmos  w=8u  l=0.5u  ng=1    $ one finger of a tail cascode
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMI_0       xin  vg    vss  vss  sg13_lv_nmos  w=14u l=3u  ng=1      $ 3 units: ILSB = Iref/3
+ as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMI_1       xin  vg    vss  vss  sg13_lv_nmos  w=14u l=3u  ng=1
+ as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMI_2       xin  vg    vss  vss  sg13_lv_nmos  w=14u l=3u  ng=1
+ as=4.76p ad=4.76p ps=28.68u pd=28.68u

* ---- tail cascodes, gates on iin
XMC_ap      tap  iin   xap  vss  sg13_lv_nmos  w=96u l=0.5u ng=12    $ weak inversion on 0.07 V; 61 fF drain
+ as=20.64p ad=18.24p ps=117.16u pd=100.56u
XMC_an      tan  iin   xan  vss  sg13_lv_nmos  w=96u l=0.5u ng=12
+ as=20.64p ad=18.24p ps=117.16u pd=100.56u
XMC_bp      tbp  iin   xbp  vss  sg13_lv_nmos  w=96u l=0.5u ng=12
+ as=20.64p ad=18.24p ps=117.16u pd=100.56u
XMC_bn      tbn  iin   xbn  vss  sg13_lv_nmos  w=96u l=0.5u ng=12
+ as=20.64p ad=18.24p ps=117.16u pd=100.56u

* ---- switch drivers: inverter, pass to vg when on, pull-down when off
* bit 0
XDP0        cb0  code0 vdd  vdd  sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN0        cb0  code0 vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW0        g0   code0 vg   vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ l = 0.5 um: 5 nA off at ff_hot
XPD0        g0   cb0   vss  vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1
XDP1        cb1  code1 vdd  vdd  sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1        cb1  code1 vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW1        g1   code1 vg   vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD1        g1   cb1   vss  vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2
XDP2        cb2  code2 vdd  vdd  sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN2        cb2  code2 vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW2        g2   code2 vg   vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD2        g2   cb2   vss  vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3
XDP3        cb3  code3 vdd  vdd  sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN3        cb3  code3 vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW3        g3   code3 vg   vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD3        g3   cb3   vss  vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4
XDP4        cb4  code4 vdd  vdd  sg13_lv_pmos  w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN4        cb4  code4 vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW4        g4   code4 vg   vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD4        g4   cb4   vss  vss  sg13_lv_nmos  w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- mirror units: 14u/3u, Iref/3 each, near weak inversion (Vdsat 0.116 V, ss_cold)
* tail tap
XU_ap_z0    xap  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z1    xap  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z2    xap  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z3    xap  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z4    xap  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z5    xap  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b0_0  xap  g0    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b1_0  xap  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b1_1  xap  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_0  xap  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_1  xap  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_2  xap  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_3  xap  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_0  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_1  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_2  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_3  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_4  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_5  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_6  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_7  xap  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_0  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_1  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_2  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_3  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_4  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_5  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_6  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_7  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_8  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_9  xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_10 xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_11 xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_12 xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_13 xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_14 xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_15 xap  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* tail tan
XU_an_z0    xan  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z1    xan  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z2    xan  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z3    xan  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z4    xan  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z5    xan  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b0_0  xan  g0    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b1_0  xan  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b1_1  xan  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_0  xan  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_1  xan  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_2  xan  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_3  xan  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_0  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_1  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_2  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_3  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_4  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_5  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_6  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_7  xan  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_0  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_1  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_2  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_3  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_4  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_5  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_6  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_7  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_8  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_9  xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_10 xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_11 xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_12 xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_13 xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_14 xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_15 xan  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* tail tbp
XU_bp_z0    xbp  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z1    xbp  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z2    xbp  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z3    xbp  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z4    xbp  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z5    xbp  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b0_0  xbp  g0    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b1_0  xbp  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b1_1  xbp  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_0  xbp  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_1  xbp  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_2  xbp  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_3  xbp  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_0  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_1  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_2  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_3  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_4  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_5  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_6  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_7  xbp  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_0  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_1  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_2  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_3  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_4  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_5  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_6  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_7  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_8  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_9  xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_10 xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_11 xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_12 xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_13 xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_14 xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_15 xbp  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* tail tbn
XU_bn_z0    xbn  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z1    xbn  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z2    xbn  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z3    xbn  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z4    xbn  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z5    xbn  vg    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b0_0  xbn  g0    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b1_0  xbn  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b1_1  xbn  g1    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_0  xbn  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_1  xbn  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_2  xbn  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_3  xbn  g2    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_0  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_1  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_2  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_3  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_4  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_5  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_6  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_7  xbn  g3    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_0  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_1  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_2  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_3  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_4  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_5  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_6  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_7  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_8  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_9  xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_10 xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_11 xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_12 xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_13 xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_14 xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_15 xbn  g4    vss  vss  sg13_lv_nmos  w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

.ends tsura_dac
