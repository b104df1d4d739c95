mirror: ratio error of the cascoded bias mirror cascode_mirror
* ------------------------------------------------------------------------------------------------
* benches/cascode_mirror/mirror.sp
* Mirror ratio into an Mbp held at half the supply
* ------------------------------------------------------------------------------------------------
.include $ROOT/build/bench/lna_bias.param

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Xdut iref vbp vbg vdd 0 cascode_mirror

* start IREF near its working point: from an off mirror an ideal source runs away (one sample of 30)
.nodeset v(iref)=0.55

* test pfet equal to the reuse stack's Mbp, drain at half the supply
Xt t vbp vdd vdd sg13_lv_pmos w={mbp_w} l={mbp_l} ng={mbp_ng}
Vt t 0 {vdd/2}

* IREF and N for .control
.csparam iref_a = {iref}
.csparam ratio_n = {mirror_n}

.control
op
* Mbp's current against N x IREF
let ratio_err_pct = (i(vt) / iref_a / ratio_n - 1) * 100
print ratio_err_pct
* MP's gate bias from the replica, V
let vbg_v = v(vbg)
print vbg_v
let vbp_v = v(vbp)
print vbp_v
* headroom left to a reference source, V
let viref_v = v(iref)
print viref_v
.endc
.end
