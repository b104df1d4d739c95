mirror: ratio error of the cascoded bias mirror cascode_mirror on SKY130
* ------------------------------------------------------------------------------------------------
* benches/cascode_mirror/mirror_sky130.sp
* Mirror ratio into an Mbp held at half the supply
* ------------------------------------------------------------------------------------------------
* the bias comes from the config's [spice] include

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Xdut iref vbp vbg vdd 0 cascode_mirror

* start IREF near its working point: from an off mirror an ideal source runs away (one sample of 30)
.nodeset v(iref)=0.9

* test pfet equal to the reuse stack's Mbp, drain at half the supply
* mult as m: the kit's mismatch takes the area of all fingers only through mult
Xt t vbp vdd vdd sky130_fd_pr__pfet_01v8 w={mbp_w * 1e6 / mbp_ng} l={mbp_l * 1e6} m={mbp_ng} mult={mbp_ng}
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
