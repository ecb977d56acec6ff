* tsura_bias: PTAT current reference of the Tsura macro (IHP SG13G2, sg13_lv MOS, rppd).
*
* Weak-inversion beta multiplier: xm1 (diode, W/L = 40) and xm2 (K = 8 times wider) share
* the gate nb; xm2's source carries R, so the loop settles where
*   VGS1 - VGS2 = I*R = n*VT*ln(K)  ->  I = n*VT*ln(K)/R.
* The PMOS mirror xm3/xm4 forces equal branch currents; xm5 copies Iref to iout, sourced from
* vdd into the DAC's diode-connected input (planned as sg13_lv_nmos w=10u l=2u to vss).
* Each branch is one diode-connected device plus one saturated device (architecture.md, Bias).
* Start-up: a weak pull-up stack (xs1..xs4) holds x high while nb sits at 0; xstart then
* drains pb into nb and starts the loop; once nb rises, xs5 (a 1/8 copy of xm1) pulls x to 0
* and xstart is off with VGS = -nb.  Static cost: the pull-up current only.
* No instance depends on another cell: mismatch draws follow this instance order.
.subckt tsura_bias iout vdd vss
* --- NMOS pair: K = 8; W/L = 40 keeps xm1 near weak inversion (hand estimate IC about 0.5 at
* 10 uA; VGS 0.23 V in bias_op, tt).  L = 1 um: Iref rises 8.1 % from 1.08 to 1.32 V (bias_op, tt,
* --at vdd), set by xm2's output conductance (its VDS follows vdd); an L = 2 um variant at equal
* W/L gave 6.8 % (plain ngspice, tt) for twice the area.  5 um fingers: xm2 = 8 units of xm1.
xm1 nb nb vss vss sg13_lv_nmos w=40u l=1u ng=8
xm2 pb nb r vss sg13_lv_nmos w=320u l=1u ng=64
* --- R: rppd 1 um x 30 um = 30 squares, 7.8 kohm at 260 ohm/sq (tt); Iref = 10.08 uA and 77 mV
* across R in bias_op, tt: the pair's effective n = 77 mV / (VT ln 8) = 1.43.
xr r vss vss rppd w=1u l=30u
* --- PMOS mirror: L = 2 um for mirror accuracy; W = 20 um keeps VSG about 0.5 V at 10 uA, so
* branch pb holds VSG(xm4) + VDS(xm2) + I*R = 0.52 + 0.49 + 0.06 V (bias_op, ss_cold, 1.08 V).
xm3 nb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xm4 pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* --- output: 1:1 copy of xm4; VSD = vdd - VGS(load) = 0.75 V or more (bias_op, all five corners).
xm5 iout pb vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* --- start-up.  Pull-up: four series PMOS 0.15 um x 40 um (total L 160 um), gates at vss;
* 19 nA (ss_hot) to 57 nA (ff_cold) with x low, 0.19 to 0.52 % of Iref (bias_op, five corners).
xs1 s1 vss vdd vdd sg13_lv_pmos w=0.15u l=40u
xs2 s2 vss s1 vdd sg13_lv_pmos w=0.15u l=40u
xs3 s3 vss s2 vdd sg13_lv_pmos w=0.15u l=40u
xs4 x vss s3 vdd sg13_lv_pmos w=0.15u l=40u
* x pull-down: a 1/8 copy of xm1 (able to sink about 1.2 uA when running), 20 times the pull-up.
xs5 x nb vss vss sg13_lv_nmos w=5u l=1u
* the start-up device: injects from pb into nb while x is high; off (VGS = -nb) once running.
xstart pb x nb vss sg13_lv_nmos w=1u l=1u
.ends tsura_bias
