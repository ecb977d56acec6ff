ngm_kick: stability of the Q-enhanced passband (tsura_res + two tsura_ngm, ideal tails)
* The circuit of benches/ngm_ac.sp. From the operating point (trap, tmax 0.5 ps), a 1 mV differential
* step of the port source (10 ps edge) at 1 ns, then 20 ns. For vd = x1p - x1n and x2p - x2n:
*   pre_kN_uv      largest |vd - vd0| from 0.2 to 0.9 ns, vd0 = vd at 0.9 ns (the quiet window)
*   early, late    largest |vd - vd0| from 1 to 3 ns and over the last 2 ns (19 to 21 ns)
*   decay_kN_db = 20 log10(late / early), the worse pair; must be negative (no growth)
*   end_kN_mv      |vd - vd0| at 21 ns, the worse pair; must stay under 1 mV (no latch)
* Runs at two tail currents (the list in the control block): k1 = 86.5 uA, the crossing code + 2 of
* ngm_ac at tt (code 19 with 20 uA + 3.5 uA a code), and k2 = 130 uA, above full scale.
* ctail: the DAC's output capacitance at each tail (an estimate, as in ngm_ac).

.param itail = 86.5u
.param ctail = 25f

Vdd vdd 0 {vdd}
Vsp sp 0 dc 0 pwl(0 0 1n 0 1.01n 0.5m)
Vsn sn 0 dc 0 pwl(0 0 1n 0 1.01n -0.5m)
Rsp sp inp 50
Rsn sn inn 50
Rlp outp 0 50
Rln outn 0 50

Xres inp inn outp outn x1p x1n x2p x2n vdd 0 tsura_res
Xa x1p x1n tap tan vdd 0 tsura_ngm
Xb x2p x2n tbp tbn vdd 0 tsura_ngm
Itap tap 0 {itail}
Itan tan 0 {itail}
Itbp tbp 0 {itail}
Itbn tbn 0 {itail}
Ctap tap 0 {ctail}
Ctan tan 0 {ctail}
Ctbp tbp 0 {ctail}
Ctbn tbn 0 {ctail}

.options method=trap
.control
save v(x1p) v(x1n) v(x2p) v(x2n)
foreach tag 1 2
  if $tag = 1
    alterparam itail = 86.5u
  else
    alterparam itail = 130u
  end
  reset
  tran 0.5p 21n 0 0.5p
  let d1 = v(x1p) - v(x1n)
  let d2 = v(x2p) - v(x2n)
  meas tran d1z find d1 at=0.9n
  meas tran d2z find d2 at=0.9n
  let e1 = abs(d1 - d1z)
  let e2 = abs(d2 - d2z)
  meas tran pre1 max e1 from=0.2n to=0.9n
  meas tran pre2 max e2 from=0.2n to=0.9n
  meas tran ea1 max e1 from=1n to=3n
  meas tran ea2 max e2 from=1n to=3n
  meas tran la1 max e1 from=19n to=21n
  meas tran la2 max e2 from=19n to=21n
  meas tran en1 find e1 at=21n
  meas tran en2 find e2 at=21n
  let dec1 = 20 * log10(la1 / ea1)
  let dec2 = 20 * log10(la2 / ea2)
  let dec = dec1
  if dec2 > dec1
    let dec = dec2
  end
  let pre = pre1
  if pre2 > pre1
    let pre = pre2
  end
  let en = en1
  if en2 > en1
    let en = en2
  end
  let pre_uv = pre * 1e6
  let en_mv = en * 1e3
  echo "pre_k{$tag}_uv = $&pre_uv"
  echo "decay_k{$tag}_db = $&dec"
  echo "end_k{$tag}_mv = $&en_mv"
end
.endc
.end
