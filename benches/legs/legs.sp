legs: leg budgets of the bias mirror cascode_mirror and the stack reuse_stack
* ------------------------------------------------------------------------------------------------
* benches/legs/legs.sp
* Three leg budgets under the reference law
* ------------------------------------------------------------------------------------------------
* the runner puts the kit's models, .temp, vdd and both netlists ahead of this

* reference law: IREF at 27 C times (T / 300.15 K) ^ exponent
.param iref27   = 20u
.param exponent = 1.5

Vdd vdd 0 {vdd}

* a B source, because a .param is evaluated once a run and ignores temper
Biref vdd iref i = {iref27} * ((temper + 273.15) / 300.15) ** {exponent}
Xmir iref vbp vbg vdd 0 cascode_mirror

* start IREF near its working point: from an off mirror an ideal source runs away
.nodeset v(iref)=0.55

* the stack on the mirror's VBP and VBG; GN on OUT through Rf, GP on VBG through Rb
Xst gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack

.control
op

* currents, uA: the reference, and branch A through Mbp
let iref_ua    = @n.xmir.xm1.nsg13_lv_nmos[ids] * 1e6
let ibranch_ua = abs(@n.xst.xmbp_a.nsg13_lv_pmos[ids]) * 1e6
print iref_ua
print ibranch_ua

* saturation voltages, mV: PSP's vdss at each device's own bias
let vdsat_m1_mv  = abs(@n.xmir.xm1.nsg13_lv_nmos[vdss]) * 1e3
let vdsat_m2_mv  = abs(@n.xmir.xm2.nsg13_lv_nmos[vdss]) * 1e3
let vdsat_mc1_mv = abs(@n.xmir.xmc1.nsg13_lv_nmos[vdss]) * 1e3
let vdsat_mc2_mv = abs(@n.xmir.xmc2.nsg13_lv_nmos[vdss]) * 1e3
let vdsat_mdp_mv = abs(@n.xmir.xmdp.nsg13_lv_pmos[vdss]) * 1e3
let vdsat_mbp_mv = abs(@n.xst.xmbp_a.nsg13_lv_pmos[vdss]) * 1e3
let vdsat_mp_mv  = abs(@n.xst.xxp.xm1.nsg13_lv_pmos[vdss]) * 1e3
let vdsat_mn_mv  = abs(@n.xst.xxn.xm1.nsg13_lv_nmos[vdss]) * 1e3
print vdsat_m1_mv
print vdsat_m2_mv
print vdsat_mc1_mv
print vdsat_mc2_mv
print vdsat_mdp_mv
print vdsat_mbp_mv
print vdsat_mp_mv
print vdsat_mn_mv

* device voltages, mV, branch A
let vds_m1_mv  = v(xmir.a) * 1e3
let vds_mc1_mv = (v(xmir.y) - v(xmir.a)) * 1e3
let vds_m2_mv  = v(xmir.b) * 1e3
let vds_mc2_mv = (v(vbp) - v(xmir.b)) * 1e3
let vsg_mdp_mv = (v(vdd) - v(vbp)) * 1e3
let vsd_mbp_mv = (v(vdd) - v(sp_a)) * 1e3
let vsd_mp_mv  = (v(sp_a) - v(out_a)) * 1e3
let vgs_mn_mv  = (v(gn_a) - v(sn_a)) * 1e3
let vds_mbn_mv = v(sn_a) * 1e3
print vds_m1_mv
print vds_mc1_mv
print vds_m2_mv
print vds_mc2_mv
print vsg_mdp_mv
print vsd_mbp_mv
print vsd_mp_mv
print vgs_mn_mv
print vds_mbn_mv

* each leg: the total its devices fix, two saturation voltages with 50 mV each, and the rest
let hold_input_mv   = v(xmir.y) * 1e3
let need_input_mv   = vdsat_m1_mv + vdsat_mc1_mv + 100
let spare_input_mv  = hold_input_mv - need_input_mv
let hold_output_mv  = v(vdd) * 1e3 - vsg_mdp_mv
let need_output_mv  = vdsat_m2_mv + vdsat_mc2_mv + 100
let spare_output_mv = hold_output_mv - need_output_mv
let hold_stack_mv   = v(vdd) * 1e3 - vgs_mn_mv - vds_mbn_mv
let need_stack_mv   = vdsat_mbp_mv + vdsat_mp_mv + 100
let spare_stack_mv  = hold_stack_mv - need_stack_mv
print hold_input_mv
print need_input_mv
print spare_input_mv
print hold_output_mv
print need_output_mv
print spare_output_mv
print hold_stack_mv
print need_stack_mv
print spare_stack_mv
.endc
.end
