xbody: gm boost of the body-coupled nfet pair xbody_pair, one deck for both kits
* ------------------------------------------------------------------------------------------------
* benches/xbody_pair/xbody.sp
* gm of M1 with and without its body driven
* ------------------------------------------------------------------------------------------------
* the bias {ibranch} comes from the config's [spice] include, one file a kit

Vdd vdd 0 {vdd}

* M1 at the branch current, VDS = VGS through 1 Gohm
Ib1 vdd d1 {ibranch}
Rfb d1 g1 1g
Cg g1 gin 1
Vg gin 0 dc 0 ac 1
Cd d1 dac 1
Vid1 dac 0 0

* M2 biased; only its source S2, M1's body, takes part
Vd2 d2 0 {vdd/2}
Vg2 g2 0 0.5
Vs1 s1 0 dc 0
Vs2 s2 0 dc 0 ac 0
Xdut d1 d2 g1 g2 s1 s2 vdd 0 xbody_pair

.control
op
* M1's gate-source voltage at the branch current, V
let vgs1 = v(g1)
print vgs1

* gate alone: gm
ac lin 1 1e6 1e6
alter vs2 acmag = 1
* gate and body together: gm + gmb (the reference paper, section III.C)
ac lin 1 1e6 1e6
let gm_boost_pct = (mag(ac2.vid1#branch) / mag(ac1.vid1#branch) - 1) * 100
print gm_boost_pct
let gm_ms = mag(ac1.vid1#branch) * 1e3
print gm_ms
.endc
.end
