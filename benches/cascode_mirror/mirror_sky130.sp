mirror: ratio error and saturation of the cascoded bias mirror cascode_mirror on SKY130
* ------------------------------------------------------------------------------------------------
* benches/cascode_mirror/mirror_sky130.sp
* Mirror ratio into an Mbp held at half the supply
* ------------------------------------------------------------------------------------------------
* the bias and the bench devices come from the config's [spice] include

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Xdut iref vbp vbg vdd 0 cascode_mirror

* start IREF near its working point: from an off mirror an ideal source runs away (one sample of 30)
.nodeset v(iref)=0.9

* test pfet: the reuse stack's Mbp, drain at half the supply
Xt t vbp vdd vdd mbp
Vt t 0 {vdd/2}

* replicas: one finger of each device at its terminals' voltages, copied by E sources so that it
* loads nothing; the extracted devices are renumbered, so their own VDSAT can't be read
Ed_m1  d_m1  0 xdut.a 0 1
Eg_m1  g_m1  0 xdut.y 0 1
Es_m1  s_m1  0 0      0 1
Eb_m1  b_m1  0 0      0 1
Xo_m1  d_m1  g_m1 s_m1 b_m1 one_m1

Ed_m2  d_m2  0 xdut.b 0 1
Eg_m2  g_m2  0 xdut.y 0 1
Es_m2  s_m2  0 0      0 1
Eb_m2  b_m2  0 0      0 1
Xo_m2  d_m2  g_m2 s_m2 b_m2 one_m2

Ed_mc1 d_mc1 0 xdut.y 0 1
Eg_mc1 g_mc1 0 iref   0 1
Es_mc1 s_mc1 0 xdut.a 0 1
Eb_mc1 b_mc1 0 0      0 1
Xo_mc1 d_mc1 g_mc1 s_mc1 b_mc1 one_mc1

Ed_mc2 d_mc2 0 vbp    0 1
Eg_mc2 g_mc2 0 iref   0 1
Es_mc2 s_mc2 0 xdut.b 0 1
Eb_mc2 b_mc2 0 0      0 1
Xo_mc2 d_mc2 g_mc2 s_mc2 b_mc2 one_mc2

Ed_mdp d_mdp 0 vbp    0 1
Eg_mdp g_mdp 0 vbp    0 1
Es_mdp s_mdp 0 vdd    0 1
Eb_mdp b_mdp 0 vdd    0 1
Xo_mdp d_mdp g_mdp s_mdp b_mdp one_mdp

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

* VDS and VDSAT of each device, mV
foreach dev m1 m2 mc1 mc2
  let vds_{$dev}_mv = (v(d_{$dev}) - v(s_{$dev})) * 1e3
  let vdsat_{$dev}_mv = abs(@m.xo_{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
end
foreach dev mdp
  let vds_{$dev}_mv = (v(s_{$dev}) - v(d_{$dev})) * 1e3
  let vdsat_{$dev}_mv = abs(@m.xo_{$dev}.xm.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
end

* margin of each device, mV
foreach dev m1 m2 mc1 mc2 mdp
  let sat_{$dev}_mv = vds_{$dev}_mv - vdsat_{$dev}_mv
  print vds_{$dev}_mv vdsat_{$dev}_mv sat_{$dev}_mv
end

.endc
.end
