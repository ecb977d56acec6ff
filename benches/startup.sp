*-----------------------------------------------------------------------------------------------
* startup.sp              tsura_bias start from supply ramps and from a power-down release
*-----------------------------------------------------------------------------------------------
xb iout pd vdd 0 tsura_bias
* the supply ramps from vstart*vdd; pd is held high until trel when pdhold = 1, else low throughout
vdd vdd 0 dc {vdd} pwl(0 {vstart*vdd} {tramp} {vdd})
vpd pd 0 dc 0 pwl(0 {pdhold*vdd} {trel} {pdhold*vdd} {trel+100p} 0)
vm iout io 0
* load: a replica of tsura_dac's input branch (cells/tsura_dac.sp, XRB, XMCI, XMI_0..2, same
* sizes): io -> RB -> lvg, the replica cascode to lxin, three 14u/3u units with their gates on lvg
xlrb io lvg 0 rppd w=0.5u l=42.6u b=0
xlmci lvg io lxin 0 sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlmi0 lxin lvg 0 0 sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xlmi1 lxin lvg 0 0 sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xlmi2 lxin lvg 0 0 sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
* simulation temperature in kelvin, for VT
btk tk 0 v=temper+273.15
.param tramp=10n vstart=0 pdhold=0 trel=20n
* The .nodeset places the loop in its running state for the forced .op.  Under uic, ngspice takes
* .nodeset values as initial conditions, so the ramp runs set forced = 0: every node starts at 0.
.param forced=1
.nodeset v(xb.nb)={0.25*forced} v(xb.pb)={(vdd-0.5)*forced} v(xb.vb)={vdd*forced} v(xb.r)={0.08*forced} v(xb.x)=0
+ v(xb.s1)={vdd*forced} v(xb.s2)={vdd*forced} v(xb.s3)={vdd*forced} v(iout)={0.44*forced} v(io)={0.44*forced}
+ v(lvg)={0.22*forced} v(lxin)={0.12*forced}
.save i(vm) v(tk)
.control
* ---- 1. forced operating point (its own plot: op1)
op
let iref_op = i(vm)
let idesign = 1.4*8.617333e-5*v(tk)*ln(8)/7.8e3
* ---- 2. 10 ns ramp (plot tran1), from every node at 0
alterparam forced=0
reset
tran 2n 10u uic
let nf = length(time)
let tend_fast = time[nf-1]
let iref_fast = i(vm)[nf-1]
* ---- 3. 1 ms ramp (plot tran2)
alterparam tramp=1m
reset
tran 1u 1.1m 0 2u uic
let ns = length(time)
let tend_slow = time[ns-1]
let iref_slow = i(vm)[ns-1]
* ---- 4. release from power-down (plot tran3): the supply at vdd from the start, pd high until
* trel; the operating point with pd high is the start, and Iref is judged 10 us after the release
alterparam tramp=1n
alterparam vstart=1
alterparam pdhold=1
reset
tran 2n 10.02u 0 20n
let nr = length(time)
let tend_rel = time[nr-1]
let iref_rel = i(vm)[nr-1]
let iref_pd = i(vm)[0]
* ---- figures, each read from the plot of its own run
let iop = op1.iref_op
let rf = tran1.iref_fast/iop
let rs = tran2.iref_slow/iop
let rr = tran3.iref_rel/iop
let iref_ratio = rs
if abs(rf - 1) > abs(rs - 1)
  let iref_ratio = rf
end
if abs(rr - 1) > abs(iref_ratio - 1)
  let iref_ratio = rr
end
if tran3.tend_rel < 10.0199e-6
  let iref_ratio = 0
end
if tran1.tend_fast < 9.99e-6
  let iref_ratio = 0
end
if tran2.tend_slow < 1.0999e-3
  let iref_ratio = 0
end
if iop < 0.5*op1.idesign
  let iref_ratio = 0
end
let iref_op_ua = iop*1e6
let idesign_ua = op1.idesign*1e6
let iref_fast_ua = tran1.iref_fast*1e6
let iref_slow_ua = tran2.iref_slow*1e6
let iref_release_ua = tran3.iref_rel*1e6
let iref_pd_ua = tran3.iref_pd*1e6
echo "iref_op_ua = $&iref_op_ua"
echo "idesign_ua = $&idesign_ua"
echo "iref_fast_ua = $&iref_fast_ua"
echo "iref_slow_ua = $&iref_slow_ua"
echo "iref_release_ua = $&iref_release_ua"
echo "iref_pd_ua = $&iref_pd_ua"
echo "iref_ratio = $&iref_ratio"
.endc
.end
