*-----------------------------------------------------------------------------------------------
* tsura_core.sp           tail DAC and the two negative-gm pairs
*-----------------------------------------------------------------------------------------------
.subckt tsura_core x1p x1n x2p x2n iin code4 code3 code2 code1 code0 vdd vss

Xdac   iin code4 code3 code2 code1 code0 tap tan tbp tbn vdd vss   tsura_dac
Xa     x1p x1n tap tan vdd vss                                     tsura_ngm   $ pair A, resonator 1
Xb     x2p x2n tbp tbn vdd vss                                     tsura_ngm   $ pair B, resonator 2

.ends tsura_core
