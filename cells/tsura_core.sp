* tsura_core: the drawn core of Tsura (from issue 2's layout on): the tail DAC and the two
* negative-gm pairs.  A level above the leaf cells; benches .include it (it is not a listed cell).
* Ports: x1p x1n (pair A, across MICR1's input-side open ends), x2p x2n (pair B, across MICR2's
* output-side open ends), iin (reference current in), code4..code0 (code4 the MSB), vdd, vss.
.subckt tsura_core x1p x1n x2p x2n iin code4 code3 code2 code1 code0 vdd vss
Xdac iin code4 code3 code2 code1 code0 tap tan tbp tbn vdd vss tsura_dac
Xa x1p x1n tap tan vdd vss tsura_ngm
Xb x2p x2n tbp tbn vdd vss tsura_ngm
.ends tsura_core
