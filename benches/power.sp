*-----------------------------------------------------------------------------------------------
* power.sp                supply power at code 31, idle ports
*-----------------------------------------------------------------------------------------------
.include cells/tsura.sp
* the macro is the first instance (its reference draws mismatch first)
Xdut inp inn outp outn c4 c3 c2 c1 c0 pd vdd 0 tsura
Vpd pd 0 0                                                         $ on
Vdd vdd 0 {vdd}
Vc4 c4 0 {vdd}
Vc3 c3 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Rsp inp 0 50
Rsn inn 0 50
Rlp outp 0 50
Rln outn 0 50
.control
save v(vdd) vdd#branch
tran 0.1n 250n
meas tran iavg avg i(Vdd) from=200n to=250n
meas tran vavg avg v(vdd) from=200n to=250n
let p_mw = -1e3*iavg*vavg
echo "p_mw = $&p_mw"
.endc
.end
