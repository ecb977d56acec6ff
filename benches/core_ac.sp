*-----------------------------------------------------------------------------------------------
* core_ac.sp              core's differential admittance at 15 GHz
*-----------------------------------------------------------------------------------------------
.param code=31
Xcore x1p x1n x2p x2n iin c4 c3 c2 c1 c0 vdd 0 tsura_core
Vdd vdd 0 {vdd}

* reference: an ideal 10 uA, the bias's design value
Iref vdd iin 10u

* collector feed: the feed coils sit at the macro level; here one ideal choke a pair, open at
* 15 GHz, and the drive's 0 V carries the other side's current (two chokes and the drive form a
* loop of inductors and a source, which has no DC solution)
Lf1 vdd x1p 1
Lf2 vdd x2p 1

* code pins
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 {vdd*(code-2*floor(code/2))}

* differential drive of each pair, no DC across it
Vx1 x1p x1n dc 0 ac 1
Vx2 x2p x2n dc 0 ac 1

.control
save Vx1#branch Vx2#branch
ac lin 1 15g 15g
* admittance seen by the drive: Y = -I(V) / 1 V
let y1 = -i(Vx1)
let y2 = -i(Vx2)
let gd1_ms = 1e3*real(y1)
let gd2_ms = 1e3*real(y2)
let cd1_ff = 1e15*imag(y1)/(2*pi*15e9)
let cd2_ff = 1e15*imag(y2)/(2*pi*15e9)
let gd_ms = max(gd1_ms, gd2_ms)
echo "gd_ms = $&gd_ms"
echo "gd1_ms = $&gd1_ms"
echo "gd2_ms = $&gd2_ms"
echo "cd1_ff = $&cd1_ff"
echo "cd2_ff = $&cd2_ff"
.endc
.end
