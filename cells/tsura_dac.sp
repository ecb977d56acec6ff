* tsura_dac: 5-bit binary-weighted tail DAC of Tsura (IHP SG13G2; sg13_lv MOS and rppd only)
*
* iin              reference current Iref (about 10 uA, PTAT), sourced from vdd by tsura_bias;
*                  the load is RB in series with a cascoded diode: v(iin) = 0.44 V at tt,
*                  0.51 V at ss_cold, 0.35 V at ff_hot (dac_op, schematic)
* tap tan tbp tbn  the four tails (pair A's and pair B's emitters); each sinks
*                  I0 + code*ILSB = (6 + code)*Iref/3: 20 uA + code*3.33 uA at Iref = 10 uA
* code4..code0     static CMOS levels in the vdd domain, code4 the MSB; code 0 is the least current
*
* Topology: low-voltage cascode mirror. Identical mirror units (XU_*, w=14u l=3u) sit under one
* shared cascode per tail (XMC_*). RB between iin and the unit gate line vg lifts the cascode
* gate line (iin) by Iref*RB above vg; the replica cascode XMCI turns that into the units' drain
* voltage (0.12 V at a 0.19 V tail, ss_cold), so the units stay saturated and the cascode works
* on the remaining 0.07 V. A plain lv mirror (l=4u to 1u) loses 12 to 25 % of its current between
* 0.6 V and 0.19 V at ss_cold (drain-induced threshold shift; docs/notes/dac-first-cut.md).
* The tail node sees the cascode's drain only (about 60 fF at 15 GHz), not the 37 units'.
* Units are switched at their gates only: each bit k has a gate line g<k> that a pass NMOS joins
* to vg (code high) and a pull-down NMOS ties to vss (code low). Each unit is its own instance
* (copies made with m share one mismatch draw). Unit names XU_<tail>_<group><n>: tail ap, an,
* bp, bn; group z (I0, always on) or b<k>_ (bit k), for the common-centroid interleave.
*
.subckt tsura_dac iin code4 code3 code2 code1 code0 tap tan tbp tbn vdd vss

* ---- input: Iref -> RB -> XMCI -> XMI (3 units) ------------------------------------------
* RB about 22 kohm (rppd, 85 sq): Iref*RB sets the units' Vds. Fed by tsura_bias (its own rppd),
* Iref*RB = n*VT*ln(K)*RB/Rbias is PTAT and tracks the 4*VT that weak-inversion units need.
XRB iin vg vss rppd w=0.5u l=42.6u b=0
* initial guess for the gate line: from all-zero, Newton needs over 300 iterations at some codes
.nodeset v(vg)=0.3
* replica cascode: one finger of the tail cascodes, gate on iin
XMCI vg iin xin vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* input mirror: 3 units, so ILSB = Iref/3 (identical devices: narrow-width effects cancel)
XMI_0 xin vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMI_1 xin vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMI_2 xin vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* ---- tail cascodes: 12 fingers of XMCI each (XMCI's finger current at code 31, 123 uA), in weak
* inversion so that 0.07 V holds them; l=0.5u; width 96u trades compliance against drain
* capacitance (8u fingers: 61 fF, 10u: 75 fF); even ng shares the drains (as, ad, ps, pd as
* the kit's layout formula for ng=12)
XMC_ap tap iin xap vss sg13_lv_nmos w=96u l=0.5u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u
XMC_an tan iin xan vss sg13_lv_nmos w=96u l=0.5u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u
XMC_bp tbp iin xbp vss sg13_lv_nmos w=96u l=0.5u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u
XMC_bn tbn iin xbn vss sg13_lv_nmos w=96u l=0.5u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u

* ---- switch drivers, one set per bit k: inverter (codeb<k>), pass NMOS vg -> g<k> (on),
* pull-down NMOS g<k> -> vss (off). No DC current flows through the pass device (gates only).
* The off leakage of pass and pull-down devices (l=0.5u) is about 5 nA each at ff_hot, 0.3 % of
* Iref for all five bits; the pass device sees Vgs = vdd - v(vg), 0.7 V or more, when on.
XDP0 cb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN0 cb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW0 g0 code0 vg vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD0 g0 cb0 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP1 cb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1 cb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW1 g1 code1 vg vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD1 g1 cb1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP2 cb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN2 cb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW2 g2 code2 vg vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD2 g2 cb2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP3 cb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN3 cb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW3 g3 code3 vg vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD3 g3 cb3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP4 cb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN4 cb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSW4 g4 code4 vg vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD4 g4 cb4 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- mirror units: Iref/3 = 3.33 uA on w=14u l=3u (0.7 uA per square), near weak inversion:
* Vdsat (PSP vdss) 0.116 V at ss_cold, 2*Id/gm 0.092 V; l=3u for matching and output
* resistance; as, ad, ps, pd as the kit's formula for ng=1
* tail tap: I0 = 6 always-on units, then bit k = 2^k units on gate line g<k>
XU_ap_z0 xap vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z1 xap vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z2 xap vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z3 xap vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z4 xap vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_z5 xap vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b0_0 xap g0 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b1_0 xap g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b1_1 xap g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_0 xap g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_1 xap g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_2 xap g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b2_3 xap g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_0 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_1 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_2 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_3 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_4 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_5 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_6 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b3_7 xap g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_0 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_1 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_2 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_3 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_4 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_5 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_6 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_7 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_8 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_9 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_10 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_11 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_12 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_13 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_14 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_ap_b4_15 xap g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
* tail tan: I0 = 6 always-on units, then bit k = 2^k units on gate line g<k>
XU_an_z0 xan vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z1 xan vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z2 xan vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z3 xan vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z4 xan vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_z5 xan vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b0_0 xan g0 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b1_0 xan g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b1_1 xan g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_0 xan g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_1 xan g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_2 xan g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b2_3 xan g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_0 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_1 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_2 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_3 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_4 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_5 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_6 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b3_7 xan g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_0 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_1 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_2 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_3 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_4 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_5 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_6 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_7 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_8 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_9 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_10 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_11 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_12 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_13 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_14 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_an_b4_15 xan g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
* tail tbp: I0 = 6 always-on units, then bit k = 2^k units on gate line g<k>
XU_bp_z0 xbp vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z1 xbp vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z2 xbp vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z3 xbp vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z4 xbp vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_z5 xbp vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b0_0 xbp g0 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b1_0 xbp g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b1_1 xbp g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_0 xbp g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_1 xbp g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_2 xbp g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b2_3 xbp g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_0 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_1 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_2 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_3 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_4 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_5 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_6 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b3_7 xbp g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_0 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_1 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_2 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_3 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_4 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_5 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_6 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_7 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_8 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_9 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_10 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_11 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_12 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_13 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_14 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bp_b4_15 xbp g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
* tail tbn: I0 = 6 always-on units, then bit k = 2^k units on gate line g<k>
XU_bn_z0 xbn vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z1 xbn vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z2 xbn vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z3 xbn vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z4 xbn vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_z5 xbn vg vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b0_0 xbn g0 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b1_0 xbn g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b1_1 xbn g1 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_0 xbn g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_1 xbn g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_2 xbn g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b2_3 xbn g2 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_0 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_1 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_2 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_3 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_4 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_5 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_6 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b3_7 xbn g3 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_0 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_1 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_2 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_3 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_4 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_5 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_6 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_7 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_8 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_9 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_10 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_11 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_12 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_13 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_14 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XU_bn_b4_15 xbn g4 vss vss sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

.ends tsura_dac
