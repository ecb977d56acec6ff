*-----------------------------------------------------------------------------------------------
* ngm_ac.sp               passband against the pairs' tail current
*-----------------------------------------------------------------------------------------------
.include cells/tsura_ngm.sp
.include cells/tsura_coils.sp
.param itail = 47u
.param ctail = 25f

Vdd vdd 0 {vdd}

* ports: 100-ohm differential source (+-0.5 V AC EMF) and 100-ohm differential load
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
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
* ideal tails, two devices' current a pair (two DAC outputs)
Ita ta 0 {2*itail}
Itb tb 0 {2*itail}
Cta ta 0 {2*ctail}
Ctb tb 0 {2*ctail}

.control
save v(outp) v(outn)
setplot const
let gain_all = vector(32) * 0 - 999
let cross = -1
let x_f0 = 0
let x_g = 0
let x_fbw = 0
let x_rej = 0
let x_pk = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let itv = (20 + 3.33 * $c) * 1e-6
  alterparam itail = $&itv
  reset
  ac lin 301 5g 35g
  let fr = real(frequency)
  let df = fr[1] - fr[0]
  let np = length(fr)
  let mag = db(2 * (v(outp) - v(outn)))
  let pk = vecmax(mag)
  let ip = 0
  while mag[ip] < pk
    let ip = ip + 1
  end
  let lim = pk - 3
  let i = ip
  while (i > 0) & (mag[i] > lim)
    let i = i - 1
  end
  let j = ip
  while (j < np - 1) & (mag[j] > lim)
    let j = j + 1
  end
  let it_ua = (20 + 3.33 * $c)
  echo "itail_c{$c}_ua = $&it_ua"
  if (mag[i] > lim) | (mag[j] > lim)
    echo "* c = $c: no 3 dB edge inside 5 to 35 GHz, figures missing"
  else
    let fl = fr[i] + (lim - mag[i]) * df / (mag[i + 1] - mag[i])
    let fh = fr[j - 1] + (lim - mag[j - 1]) * df / (mag[j] - mag[j - 1])
    let f0 = (fl + fh) / 2
    let k0 = floor((f0 - fr[0]) / df)
    let g = mag[k0] + (f0 - fr[k0]) * (mag[k0 + 1] - mag[k0]) / df
    let k30 = floor((30g - fr[0]) / df + 0.5)
    let rej = pk - mag[k30]
    let fbw = 100 * (fh - fl) / f0
    let f0g = f0 / 1e9
    echo "peak_c{$c}_db = $&pk"
    echo "f0_c{$c}_ghz = $&f0g"
    echo "s21_c{$c}_db = $&g"
    echo "fbw_c{$c}_pct = $&fbw"
    echo "rej30_c{$c}_db = $&rej"
    let const.gain_all[$c] = g
    if const.cross < 0
      if g >= -1
        let const.cross = $c
        let const.x_f0 = f0g
        let const.x_g = g
        let const.x_fbw = fbw
        let const.x_rej = rej
        let const.x_pk = pk
      end
    end
  end
end
setplot const
if cross < 0
  echo "* no tail current up to 123.2 uA reaches -1 dB at f0: crossing figures missing"
else
  if cross = 0
    echo "* the lowest tail current already reaches -1 dB: crossing figures missing"
  else
    let ga = gain_all[cross - 1]
    let gb = gain_all[cross]
    let x_it = 20 + 3.33 * (cross - 1) + 3.33 * (-1 - ga) / (gb - ga)
    let lo = cross - 2
    if lo < 0
      let lo = 0
    end
    let hi = cross + 1
    if hi > 31
      let hi = 31
    end
    let stepmax = 0
    let k = lo
    while k < hi
      let d = abs(gain_all[k + 1] - gain_all[k])
      if gain_all[k] < -998
        let d = 999
      end
      if gain_all[k + 1] < -998
        let d = 999
      end
      if d > stepmax
        let stepmax = d
      end
      let k = k + 1
    end
    echo "cross_code = $&cross"
    echo "cross_itail_ua = $&x_it"
    echo "cross_f0_ghz = $&x_f0"
    echo "cross_s21_db = $&x_g"
    echo "cross_fbw_pct = $&x_fbw"
    echo "cross_rej30_db = $&x_rej"
    echo "cross_peak_db = $&x_pk"
    echo "cross_step_db = $&stepmax"
  end
end
.endc
.end
