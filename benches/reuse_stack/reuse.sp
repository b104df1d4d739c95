reuse: transconductance ratio and saturation of the current-reuse stack reuse_stack
* ------------------------------------------------------------------------------------------------
* benches/reuse_stack/reuse.sp
* gm of the stack, NMOS alone against NMOS and PMOS
* ------------------------------------------------------------------------------------------------
* the bias and the bench devices come from the config's [spice] include

Vdd vdd 0 {vdd}

* VBP and VBG from the bias mirror, on its own supply so that i(vdd) is the stack's
Vddb vddb 0 {vdd}
Iref vddb iref {iref}
Xbias iref vbp vbg vddb 0 cascode_mirror
.nodeset v(iref)=0.55

* branch A driven at its gates; its sources at AC ground through the ammeters
Vgn gnin 0 dc 0 ac 1
Cgn gnin gn_a 1
Vgp gpin 0 dc 0 ac 0
Cgp gpin gp_a 1
Csn sn_a snac 1
Vsn snac 0 0
Csp sp_a spac 1
Vsp spac 0 0

* the other nodes at AC ground
Coa out_a 0 1
Cob out_b 0 1
Cgnb gn_b 0 1
Cgpb gp_b 0 1
Csnb sn_b 0 1
Cspb sp_b 0 1
Xdut gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack

* replicas: one finger of each device at its terminals' voltages, copied by E sources so that it
* loads nothing (the extracted devices are renumbered, so their own VDSAT can't be read); xo_ at
* the device's voltages, xw_ with its VDS swept by vsweep for the 1 % point, vw_ its ammeter
Vsweep sweep 0 0
Ed_m1  d_m1  0 xbias.a 0 1
Eg_m1  g_m1  0 xbias.y 0 1
Es_m1  s_m1  0 0       0 1
Eb_m1  b_m1  0 0       0 1
Xo_m1  d_m1  g_m1 s_m1 b_m1 one_m1
Vw_m1 w_m1 u_m1 0
Ew_m1 u_m1 s_m1 sweep 0 1
Xw_m1  w_m1  g_m1 s_m1 b_m1 one_m1

Ed_m2  d_m2  0 xbias.b 0 1
Eg_m2  g_m2  0 xbias.y 0 1
Es_m2  s_m2  0 0       0 1
Eb_m2  b_m2  0 0       0 1
Xo_m2  d_m2  g_m2 s_m2 b_m2 one_m2
Vw_m2 w_m2 u_m2 0
Ew_m2 u_m2 s_m2 sweep 0 1
Xw_m2  w_m2  g_m2 s_m2 b_m2 one_m2

Ed_mc1 d_mc1 0 xbias.y 0 1
Eg_mc1 g_mc1 0 iref    0 1
Es_mc1 s_mc1 0 xbias.a 0 1
Eb_mc1 b_mc1 0 0       0 1
Xo_mc1 d_mc1 g_mc1 s_mc1 b_mc1 one_mc1
Vw_mc1 w_mc1 u_mc1 0
Ew_mc1 u_mc1 s_mc1 sweep 0 1
Xw_mc1 w_mc1 g_mc1 s_mc1 b_mc1 one_mc1

Ed_mc2 d_mc2 0 vbp     0 1
Eg_mc2 g_mc2 0 iref    0 1
Es_mc2 s_mc2 0 xbias.b 0 1
Eb_mc2 b_mc2 0 0       0 1
Xo_mc2 d_mc2 g_mc2 s_mc2 b_mc2 one_mc2
Vw_mc2 w_mc2 u_mc2 0
Ew_mc2 u_mc2 s_mc2 sweep 0 1
Xw_mc2 w_mc2 g_mc2 s_mc2 b_mc2 one_mc2

Ed_mdp d_mdp 0 vbp     0 1
Eg_mdp g_mdp 0 vbp     0 1
Es_mdp s_mdp 0 vddb    0 1
Eb_mdp b_mdp 0 vddb    0 1
Xo_mdp d_mdp g_mdp s_mdp b_mdp one_mdp
Ew_mdp s_mdp u_mdp sweep 0 1
Vw_mdp u_mdp w_mdp 0
Xw_mdp w_mdp g_mdp s_mdp b_mdp one_mdp

Ed_mbp d_mbp 0 sp_a    0 1
Eg_mbp g_mbp 0 vbp     0 1
Es_mbp s_mbp 0 vdd     0 1
Eb_mbp b_mbp 0 vdd     0 1
Xo_mbp d_mbp g_mbp s_mbp b_mbp one_mbp
Ew_mbp s_mbp u_mbp sweep 0 1
Vw_mbp u_mbp w_mbp 0
Xw_mbp w_mbp g_mbp s_mbp b_mbp one_mbp

Ed_mp  d_mp  0 out_a   0 1
Eg_mp  g_mp  0 gp_a    0 1
Es_mp  s_mp  0 sp_a    0 1
Eb_mp  b_mp  0 sp_b    0 1
Xo_mp  d_mp  g_mp s_mp b_mp one_mp
Ew_mp s_mp u_mp sweep 0 1
Vw_mp u_mp w_mp 0
Xw_mp  w_mp  g_mp s_mp b_mp one_mp

Ed_mn  d_mn  0 out_a   0 1
Eg_mn  g_mn  0 gn_a    0 1
Es_mn  s_mn  0 sn_a    0 1
Eb_mn  b_mn  0 sn_b    0 1
Xo_mn  d_mn  g_mn s_mn b_mn one_mn
Vw_mn w_mn u_mn 0
Ew_mn u_mn s_mn sweep 0 1
Xw_mn  w_mn  g_mn s_mn b_mn one_mn

.control
op
* branch current, uA: the supply feeds the two Mbp sources alone
let ibranch_ua = -i(vdd) / 2 * 1e6
print ibranch_ua
* Mbp's and MP's source-drain voltages, V, branch A
let vsd_mbp = v(vdd) - v(sp_a)
print vsd_mbp
let vsd_mp = v(sp_a) - v(out_a)
print vsd_mp

* GN_A alone: gmn
ac lin 1 1e6 1e6
alter vgp acmag = 1
* GN_A and GP_A together: gmn + gmp (the reference paper, section III.A, Fig. 2)
ac lin 1 1e6 1e6
let gm_ratio = mag(ac2.vsn#branch + ac2.vsp#branch) / mag(ac1.vsn#branch + ac1.vsp#branch)
print gm_ratio
let gmn_ms = mag(ac1.vsn#branch + ac1.vsp#branch) * 1e3
let gm_ms = mag(ac2.vsn#branch + ac2.vsp#branch) * 1e3
print gmn_ms
print gm_ms

* VDS and VDSAT of each device at the operating point, mV
setplot op1
foreach dev m1 m2 mc1 mc2 mn
  let vds_{$dev}_mv = (v(d_{$dev}) - v(s_{$dev})) * 1e3
  let vdsat_{$dev}_mv = abs(@n.xo_{$dev}.xm.nsg13_lv_nmos[vdss]) * 1e3
end
foreach dev mdp mbp mp
  let vds_{$dev}_mv = (v(s_{$dev}) - v(d_{$dev})) * 1e3
  let vdsat_{$dev}_mv = abs(@n.xo_{$dev}.xm.nsg13_lv_pmos[vdss]) * 1e3
end

* margin of each device, mV, and the least
let sats = vector(8)
let vdsats = vector(8)
let index = 0
foreach dev m1 m2 mc1 mc2 mdp mbp mp mn
  let sat_{$dev}_mv = vds_{$dev}_mv - vdsat_{$dev}_mv
  print vds_{$dev}_mv vdsat_{$dev}_mv sat_{$dev}_mv
  let sats[index] = sat_{$dev}_mv
  let vdsats[index] = vdsat_{$dev}_mv
  let index = index + 1
end
let sat_least_mv = vecmin(sats)
print sat_least_mv

* 1 % point: the VDS where the current falls 1 % under its tangent at VDSAT + 250 mV; one sweep
* of every replica's VDS, 5 mV a step
let vstop = vecmax(vdsats) / 1e3 + 0.3
set vstop = $&vstop
dc vsweep 0 $vstop 0.005
foreach dev m1 m2 mc1 mc2 mdp mbp mp mn
  let id = -i(vw_{$dev})
  let x = vector(length(id)) * 0.005
  let k = floor(op1.vdsat_{$dev}_mv / 5 + 50 + 0.5)
  let slope = (id[k+2] - id[k-2]) / (x[k+2] - x[k-2])
  let ratio = id / (id[k] + slope * (x - x[k]))
  let below = (ratio lt 0.99) * (x lt x[k])
  let n = mean(below) * length(below)
  let edge_{$dev}_mv = (x[n-1] + (0.99 - ratio[n-1]) / (ratio[n] - ratio[n-1]) * 0.005) * 1e3
  print edge_{$dev}_mv
end
.endc
.end
