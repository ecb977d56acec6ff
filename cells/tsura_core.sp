*-----------------------------------------------------------------------------------------------
* tsura_core.sp           tail DAC, negative-gm pairs, resonator bridges
*-----------------------------------------------------------------------------------------------
.subckt tsura_core x1p x1n x2p x2n iin code4 code3 code2 code1 code0 vdd vss

* two DAC tails a pair, joined at the pair's common tail
Xdac   iin code4 code3 code2 code1 code0 ta ta tb tb vdd vss       tsura_dac
Xa     x1p x1n ta vss                                              tsura_ngm   $ pair A, resonator 1
Xb     x2p x2n tb vss                                              tsura_ngm   $ pair B, resonator 2

* Bridges between the resonators' open ends damp every mode below the passband, so that neither
* port shows negative resistance (|Sdd11| <= 1 down to 0.1 GHz at the trimmed code + 2).
XRbp   x1p x2p vss  rppd  w=1u  l=2.5u                             $ about 700 ohm; 1 kohm leaves 1.01
XRbn   x1n x2n vss  rppd  w=1u  l=2.5u

.ends tsura_core
