reuse: transconductance ratio of the current-reuse stack reuse_stack
* What is measured (the reference paper, section III.A and Fig. 2: with the nfet and pfet gates
* driven together, the stack's transconductance is gmn + gmp at the current of one device):
*   the small-signal current that branch A's devices draw from OUT_A at 1 MHz, first with GN_A
*   driven alone (gmn), then with GN_A and GP_A driven together (gmn + gmp).
*   gm_ratio = |i(GN_A and GP_A)| / |i(GN_A)| = (gmn + gmp) / gmn
* The current is taken at the sources, so that Rf (OUT_A to GN_A) does not enter it: SN_A and
* SP_A are held at AC ground through 1 F and the ammeters Vsn and Vsp; the devices' current from
* OUT_A is i(Vsn) + i(Vsp). OUT_A, branch B's nodes and the bodies sit at AC ground through 1 F.
* Bias as in the LNA: VBP from a pfet diode of 80/2 um (4 of Mbp's 20 um fingers) at 75 uA, 2:1
* into Mbp (160/2 um), as the cascoded mirror gives it; VBG = 0.2 V, MP's gate bias (design
* review, finding 5).
* Also printed: the branch current (half the supply current) and Mbp's source-drain voltage, the
* stack's headroom (design review, finding 5).
* Port order: GN_A GN_B GP_A GP_B SN_A SN_B SP_A SP_B OUT_A OUT_B VBP VBG VDD VSS.

Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vbp 0 75u
Xref vbp vbp vref vref sg13_lv_pmos w=80u l=2u ng=4
Vbg vbg 0 0.2
Vgn gnin 0 dc 0 ac 1
Cgn gnin gn_a 1
Vgp gpin 0 dc 0 ac 0
Cgp gpin gp_a 1
Csn sn_a snac 1
Vsn snac 0 0
Csp sp_a spac 1
Vsp spac 0 0
Coa out_a 0 1
Cob out_b 0 1
Cgnb gn_b 0 1
Cgpb gp_b 0 1
Csnb sn_b 0 1
Cspb sp_b 0 1
Xdut gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack

.control
op
* branch current, uA: the supply feeds the two Mbp sources only (the well rings and foot gates draw none)
let ibranch_ua = -i(vdd) / 2 * 1e6
print ibranch_ua
* Mbp's source-drain voltage, V (branch A)
let vsd_mbp = v(vdd) - v(sp_a)
print vsd_mbp
* MP's source-drain voltage, V (branch A)
let vsd_mp = v(sp_a) - v(out_a)
print vsd_mp
* GN_A driven alone: gmn
ac lin 1 1e6 1e6
alter vgp acmag = 1
* GN_A and GP_A driven together: gmn + gmp
ac lin 1 1e6 1e6
let gm_ratio = mag(ac2.vsn#branch + ac2.vsp#branch) / mag(ac1.vsn#branch + ac1.vsp#branch)
print gm_ratio
* gmn and gmn + gmp, mS
let gmn_ms = mag(ac1.vsn#branch + ac1.vsp#branch) * 1e3
let gm_ms = mag(ac2.vsn#branch + ac2.vsp#branch) * 1e3
print gmn_ms
print gm_ms
.endc
.end
