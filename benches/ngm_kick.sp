*-----------------------------------------------------------------------------------------------
* ngm_kick.sp             kick of the Q-enhanced passband, ideal tails
*-----------------------------------------------------------------------------------------------
.include cells/tsura_ngm.sp
.include cells/tsura_coils.sp
.param itail = 53u
.param ctail = 25f

Vdd vdd 0 {vdd}
Vsp sp 0 dc 0 pwl(0 0 1n 0 1.01n 0.5m)
Vsn sn 0 dc 0 pwl(0 0 1n 0 1.01n -0.5m)
Rsp sp inp 50
Rsn sn inn 50
Rlp outp 0 50
Rln outn 0 50

Xres inp inn outp outn a1p a1n b2p b2n f1p f1n f2p f2n np nn
+ ma1p ma1n mb1p mb1n ma2p ma2n mb2p mb2n vdd 0 tsura_res
Xm1p a1p ma1p x1p np mb1p y1p 0 tsura_coil
Xm1n a1n ma1n x1n nn mb1n y1n 0 tsura_coil
Xm2p b2p mb2p x2p np ma2p y2p 0 tsura_coil
Xm2n b2n mb2n x2n nn ma2n y2n 0 tsura_coil
Xf1 f1p f1n vdd 0 tsura_feed
Xf2 f2p f2n vdd 0 tsura_feed
Xa x1p x1n ta 0 tsura_ngm
Xb x2p x2n tb 0 tsura_ngm
Ita ta 0 {2*itail}
Itb tb 0 {2*itail}
Cta ta 0 {2*ctail}
Ctb tb 0 {2*ctail}

.options method=trap
.control
save v(x1p) v(x1n) v(x2p) v(x2n)
foreach tag 1 2
  if $tag = 1
    alterparam itail = 53u
  else
    alterparam itail = 123u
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
