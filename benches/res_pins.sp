*-----------------------------------------------------------------------------------------------
* res_pins.sp             resonator devices: each pin's capacitance at 15 GHz
*-----------------------------------------------------------------------------------------------
Xres inp inn outp outn a1p a1n b2p b2n f1p f1n f2p f2n np nn
+    ma1p ma1n mb1p mb1n ma2p ma2n mb2p mb2n vdd 0 tsura_res
Vdd vdd 0 {vdd}

* ports at 0 V, coil pins at vdd as the coils hold them; each source is AC ground until driven
Vinp   inp   0  dc 0      ac 0
Vinn   inn   0  dc 0      ac 0
Voutp  outp  0  dc 0      ac 0
Voutn  outn  0  dc 0      ac 0
Va1p   a1p   0  dc {vdd}  ac 0
Va1n   a1n   0  dc {vdd}  ac 0
Vb2p   b2p   0  dc {vdd}  ac 0
Vb2n   b2n   0  dc {vdd}  ac 0
Vf1p   f1p   0  dc {vdd}  ac 0
Vf1n   f1n   0  dc {vdd}  ac 0
Vf2p   f2p   0  dc {vdd}  ac 0
Vf2n   f2n   0  dc {vdd}  ac 0
Vnp    np    0  dc {vdd}  ac 0
Vnn    nn    0  dc {vdd}  ac 0
Vma1p  ma1p  0  dc {vdd}  ac 0
Vma1n  ma1n  0  dc {vdd}  ac 0
Vmb1p  mb1p  0  dc {vdd}  ac 0
Vmb1n  mb1n  0  dc {vdd}  ac 0
Vma2p  ma2p  0  dc {vdd}  ac 0
Vma2n  ma2n  0  dc {vdd}  ac 0
Vmb2p  mb2p  0  dc {vdd}  ac 0
Vmb2n  mb2n  0  dc {vdd}  ac 0

.control
* one AC run a pin, 1 V on it and every other pin at AC ground: C = Im(Y) / w, in fF. Each run
* is a plot of its own, so each pin's figure is copied into one plot kept for the comparisons.
setplot new
set keep = $curplot
set dotc = ".c"
set unit = "_ff"
foreach p inp inn outp outn a1p a1n b2p b2n f1p f1n f2p f2n np nn ma1p ma1n mb1p mb1n ma2p ma2n mb2p mb2n
  alter v$p acmag = 1
  ac lin 1 15g 15g
  let c = 1e15*imag(-i(v$p))/(2*pi*15e9)
  echo "c_$p$unit = $&c"
  set run = $curplot
  setplot $keep
  let c_$p = $run$dotc
  alter v$p acmag = 0
end

* mirrored pins: resonator 1 against resonator 2
let mirror_ff = max(abs(c_inp - c_outp), abs(c_inn - c_outn))
let mirror_ff = max(mirror_ff, abs(c_a1p - c_b2p))
let mirror_ff = max(mirror_ff, abs(c_a1n - c_b2n))
let mirror_ff = max(mirror_ff, abs(c_f1p - c_f2p))
let mirror_ff = max(mirror_ff, abs(c_f1n - c_f2n))
let mirror_ff = max(mirror_ff, abs(c_ma1p - c_mb2p))
let mirror_ff = max(mirror_ff, abs(c_ma1n - c_mb2n))
let mirror_ff = max(mirror_ff, abs(c_mb1p - c_ma2p))
let mirror_ff = max(mirror_ff, abs(c_mb1n - c_ma2n))

* copies p and n of one pin
let pn_ff = max(abs(c_inp - c_inn), abs(c_outp - c_outn))
let pn_ff = max(pn_ff, abs(c_a1p - c_a1n))
let pn_ff = max(pn_ff, abs(c_b2p - c_b2n))
let pn_ff = max(pn_ff, abs(c_f1p - c_f1n))
let pn_ff = max(pn_ff, abs(c_f2p - c_f2n))
let pn_ff = max(pn_ff, abs(c_np - c_nn))
let pn_ff = max(pn_ff, abs(c_ma1p - c_ma1n))
let pn_ff = max(pn_ff, abs(c_mb1p - c_mb1n))
let pn_ff = max(pn_ff, abs(c_ma2p - c_ma2n))
let pn_ff = max(pn_ff, abs(c_mb2p - c_mb2n))
echo "mirror_ff = $&mirror_ff"
echo "pn_ff = $&pn_ff"
.endc
.end
