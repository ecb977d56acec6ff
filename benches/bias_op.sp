*-----------------------------------------------------------------------------------------------
* bias_op.sp              tsura_bias operating point, DAC-input load
*-----------------------------------------------------------------------------------------------
xb iout pd vdd 0 tsura_bias
vpd pd 0 0                                                   $ on
vdd vdd 0 {vdd}
vm iout io 0
* load: a replica of tsura_dac's input branch (cells/tsura_dac.sp, XRB, XMCI, XMI_0..2, same
* sizes): io -> RB -> lvg, the replica cascode to lxin, three 14u/3u units with their gates on lvg
xlrb io lvg 0 rppd w=0.5u l=42.6u b=0
xlmci lvg io lxin 0 sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlmi0 lxin lvg 0 0 sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xlmi1 lxin lvg 0 0 sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xlmi2 lxin lvg 0 0 sg13_lv_nmos w=14u l=3u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
.nodeset v(xb.nb)=0.25 v(xb.pb)={vdd-0.5} v(xb.vb)={vdd} v(xb.r)=0.08 v(xb.x)=0 v(xb.s1)={vdd} v(xb.s2)={vdd} v(xb.s3)={vdd} v(iout)=0.44 v(io)=0.44 v(lvg)=0.22 v(lxin)=0.12
.control
op
* Iref: current into the load
let iref = i(vm)
* only nets and the load: the drawn reference's devices carry the extractor's names
let iref_ua = iref*1e6
let isupply_ua = -i(vdd)*1e6
let v_nb = v(xb.nb)
let v_pb = v(xb.pb)
let v_r = v(xb.r)
let v_x = v(xb.x)
let v_iout = v(iout)
let v_vb = v(xb.vb)
let vsg_m4 = v(xb.vb) - v(xb.pb)
let vds_m2 = v(xb.pb) - v(xb.r)
echo "iref_ua = $&iref_ua"
echo "isupply_ua = $&isupply_ua"
echo "v_nb = $&v_nb"
echo "v_pb = $&v_pb"
echo "v_r = $&v_r"
echo "v_x = $&v_x"
echo "v_iout = $&v_iout"
echo "v_vb = $&v_vb"
echo "vsg_m4 = $&vsg_m4"
echo "vds_m2 = $&vds_m2"
.endc
.end
