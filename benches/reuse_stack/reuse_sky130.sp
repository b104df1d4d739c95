reuse: transconductance ratio of the current-reuse stack reuse_stack on SKY130
* ------------------------------------------------------------------------------------------------
* benches/reuse_stack/reuse_sky130.sp
* gm of the stack, NMOS alone against NMOS and PMOS
* ------------------------------------------------------------------------------------------------
* the bias comes from the config's [spice] include

Vdd vdd 0 {vdd}

* VBP from the mirror's pfet diode MDP at K x IREF; VBG near the replica's
Vref vref 0 {vdd}
Iref vbp 0 {idiode}
Xref vbp vbp vref vref sky130_fd_pr__pfet_01v8 w={mdp_w * 1e6 / mdp_ng} l={mdp_l * 1e6} m={mdp_ng}
Vbg vbg 0 0.42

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
.endc
.end
