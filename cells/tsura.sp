* tsura: the macro.  A trimmed, Q-enhanced second-order bandpass filter at 15 GHz between 100-ohm
* differential ports (inp/inn to outp/outn), trimmed by the static 5-bit code (code4 the MSB).
* A level above the leaf cells; benches .include it together with cells/tsura_core.sp.
* Xbias is the first instance on purpose: ngspice draws mismatch in instance order, so the
* reference inside the macro draws the same devices as tsura_bias alone in the startup bench
* (the kick bench prints one of its draws in each run and fails when they differ).
.subckt tsura inp inn outp outn code4 code3 code2 code1 code0 vdd vss
Xbias iref vdd vss tsura_bias
Xcore x1p x1n x2p x2n iref code4 code3 code2 code1 code0 vdd vss tsura_core
Xres inp inn outp outn x1p x1n x2p x2n vdd vss tsura_res
.ends tsura
