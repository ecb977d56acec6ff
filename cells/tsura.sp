*-----------------------------------------------------------------------------------------------
* tsura.sp                Tsura macro: bias, core and resonator network
*-----------------------------------------------------------------------------------------------
.subckt tsura inp inn outp outn code4 code3 code2 code1 code0 vdd vss

* Keep Xbias the first instance: ngspice draws mismatch in instance order, and the startup
* bench's lone tsura_bias must draw the same reference.
Xbias  iref vdd vss                                                tsura_bias
Xcore  x1p x1n x2p x2n iref code4 code3 code2 code1 code0 vdd vss  tsura_core
Xres   inp inn outp outn x1p x1n x2p x2n vdd vss                   tsura_res

* estimated wire loads (schematic level)
Cwiref iref  vss  10f        $ iref line, bias to core: about 100 um of Metal2 at 0.1 fF/um

.ends tsura
