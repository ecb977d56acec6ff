*-----------------------------------------------------------------------------------------------
* dac_op.sp               tsura_dac tail currents, steps and compliance
*-----------------------------------------------------------------------------------------------
.include cells/tsura_dac.sp
.param code=0 vtail=0.25
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iin 10u
V4 code4 0 {vdd*b4}
V3 code3 0 {vdd*b3}
V2 code2 0 {vdd*b2}
V1 code1 0 {vdd*b1}
V0 code0 0 {vdd*b0}
Vap tap 0 {vtail} ac 1
Van tan 0 {vtail}
Vbp tbp 0 {vtail}
Vbn tbn 0 {vtail}

Xdac iin code4 code3 code2 code1 code0 tap tan tbp tbn vdd vss tsura_dac

.control
* tail currents at the listed codes, tail at 0.25 V
foreach c 0 1 15 16 31
  alterparam code = $c
  reset
  op
  let iap = -1e6*i(vap)
  let ian = -1e6*i(van)
  let ibp = -1e6*i(vbp)
  let ibn = -1e6*i(vbn)
  echo tap_c{$c}_ua = $&iap
  echo tan_c{$c}_ua = $&ian
  echo tbp_c{$c}_ua = $&ibp
  echo tbn_c{$c}_ua = $&ibn
  if $c = 31
    let itot = iap + ian + ibp + ibn + 10
    * itot: the four tails plus Iref, all the DAC draws at code 31
    echo itot_c31_ua = $&itot
    let idrv = -1e6*i(vdd) - 10
    echo idrv_c31_ua = $&idrv
    let vx = v(xdac.xap)
    echo vx_ap_c31_v = $&vx
    let viin = v(iin)
    echo viin_v = $&viin
  end
  destroy all
end
* steps over all codes, one tail (tap), tail at 0.25 V
let ic = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let ic[k] = -1e6*i(vap)
  let k = k + 1
  destroy op1
end
let st = ic[1,31] - ic[0,30]
let stmin = minimum(st)
let stmax = maximum(st)
let stmid = st[10,19]
let stmidmin = minimum(stmid)
let stmidmax = maximum(stmid)
echo tap_step_min_ua = $&stmin
echo tap_step_max_ua = $&stmax
echo tap_step_c10_20_min_ua = $&stmidmin
echo tap_step_c10_20_max_ua = $&stmidmax
* compliance at code 31: tap at 0.19 V and 0.6 V; unit drain (cascode source) at 0.19 V
alterparam code = 31
alterparam vtail = 0.19
reset
op
let i19 = -1e6*i(vap)
set s19 = $&i19
let vx19 = v(xdac.xap)
set svx19 = $&vx19
destroy all
alterparam vtail = 0.6
reset
op
let i60 = -1e6*i(vap)
set s60 = $&i60
destroy all
echo tap_c31_v019_ua = $s19
echo tap_c31_v060_ua = $s60
let drop = 100*($s60 - $s19)/$s60
echo tap_c31_drop_pct = $&drop
echo vx_ap_c31_v019_v = $svx19
* unit saturation voltage at code 31, tail at 0.19 V: PSP's vdss and 2*Id/gm of one I0 unit
* (reads the schematic's device names: run on the schematic netlist)
alterparam vtail = 0.19
reset
op
let vdss = @n.xdac.xu_ap_z0.nsg13_lv_nmos[vdss]
let veff = 2*@n.xdac.xu_ap_z0.nsg13_lv_nmos[ids]/@n.xdac.xu_ap_z0.nsg13_lv_nmos[gm]
echo unit_vdsat_c31_v = $&vdss
echo unit_2id_gm_c31_v = $&veff
destroy all
* tail capacitance at 15 GHz, code 31 and code 0, tail at 0.25 V
foreach c 31 0
  alterparam code = $c
  alterparam vtail = 0.25
  reset
  ac lin 1 15g 15g
  let cf = 1e15*abs(imag(i(vap)))/(2*pi*15e9)
  echo tap_cap_c{$c}_ff = $&cf
  destroy all
end
.endc
.end
