* a small netlist in the form of an extracted core, written for the wire-budget tests
.subckt tsura_core x1p x1n x2p x2n iin code4 code3 code2 code1 code0 vdd vss
Xa_XQ1 x1p x1n xa_ep vss npn13g2 nx=1
Xa_XQ2 x1n x1p xa_en vss npn13g2 nx=1
X7 xa_ep ta vss rppd l=1.4u w=2u b=0
X8 xa_en ta vss rppd l=1.4u w=2u b=0
Cw0 x1p vss 3e-15
Cw1 x1n vss 4e-15
Cw2 x1p x1n 2e-15
Cw3 x2p vss 3.5e-15
Cw4 x2n VSS 3.5e-15
Cw5 x2p x2n 1e-15
Cw6 x1p x2p 0.30e-15
Cw7 x1n x2n 0.20e-15
Cw8 x1p x2n 0.15e-15
Cw9 x1n x2p 0.25e-15
Cw10 ta vss 10e-15
Cw11 ta x1p 1e-15
Cw12 tb vss 9e-15
Cw13 tb vss 3e-15
Cw14 xa_ep vss 2e-15
.ends
