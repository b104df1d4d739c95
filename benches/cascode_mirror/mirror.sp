mirror: ratio error of the cascoded bias mirror cascode_mirror
* What is measured (the LNA's bias, architecture section 6: IREF mirrored 1:K into the pfet diode
* MDP, whose VBP sets Mbp in the reuse stack):
*   the current of a test pfet equal to Mbp (160/2 um, 8 fingers of 20 um), its gate on VBP and its
*   drain held at half the supply, against N x IREF with N = K x (8 / 4) = 5 x 2 = 10.
*   ratio_err_pct = (I(test) / IREF / N - 1) x 100
* IREF is 15 uA from an ideal source at every corner. Also printed: VBG (the replica's output,
* about 0.2 V), VBP, and the voltage at IREF (the headroom a reference source needs).
* Port order: IREF VBP VBG VDD VSS.

Vdd vdd 0 {vdd}
Iref vdd iref 15u
Xdut iref vbp vbg vdd 0 cascode_mirror
Xt t vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=8
Vt t 0 {vdd/2}

.control
op
* Mbp's current over N x IREF
let ratio_err_pct = (i(vt) / 15e-6 / 10 - 1) * 100
print ratio_err_pct
* the replica's MP gate bias, V
let vbg_v = v(vbg)
print vbg_v
let vbp_v = v(vbp)
print vbp_v
let viref_v = v(iref)
print viref_v
.endc
.end
