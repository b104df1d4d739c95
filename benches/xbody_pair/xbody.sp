xbody: gm boost of the body-coupled nfet pair xbody_pair
* What is measured (the reference paper, section III.C: with the body driven like the gate, a
* device's transconductance grows from gm to gm + gmb):
*   the small-signal drain current of M1 at 1 MHz, first with its gate G1 driven alone (gm), then
*   with G1 and S2 driven together (S2 is M1's body in the cross-coupled pair: gm + gmb).
*   gm_boost_pct = (|id(G1 and S2)| / |id(G1)| - 1) * 100 = gmb / gm * 100
* Bias: M1 carries 150 uA, the LNA's branch current (architecture, section 6, estimate), at every
* corner: the current source feeds its drain, and a 1 Gohm resistor from drain to gate sets the gate
* at DC (VDS = VGS, saturated). For the signal the gate is driven through 1 F and the drain is held
* at AC ground through 1 F and the ammeter Vid1. Both sources sit at 0 V, so each body sits at its
* own source's DC level (VSB = 0), as in the balanced LNA. M2 has its gate at 0.5 V and its drain at
* vdd/2; only its source S2 takes part, as M1's body.
* Port order: D1 D2 G1 G2 S1 S2 VDD VSS.

Vdd vdd 0 {vdd}
Ib1 vdd d1 150u
Rfb d1 g1 1g
Cg g1 gin 1
Vg gin 0 dc 0 ac 1
Cd d1 dac 1
Vid1 dac 0 0
Vd2 d2 0 {vdd/2}
Vg2 g2 0 0.5
Vs1 s1 0 dc 0
Vs2 s2 0 dc 0 ac 0
Xdut d1 d2 g1 g2 s1 s2 vdd 0 xbody_pair

.control
op
* DC gate-source voltage of M1 at 150 uA, V
let vgs1 = v(g1)
print vgs1
* gate driven alone: gm
ac lin 1 1e6 1e6
alter vs2 acmag = 1
* gate and body (S2) driven together: gm + gmb
ac lin 1 1e6 1e6
let gm_boost_pct = (mag(ac2.vid1#branch) / mag(ac1.vid1#branch) - 1) * 100
print gm_boost_pct
* gm of M1 at 150 uA, mS (gate driven alone)
let gm_ms = mag(ac1.vid1#branch) * 1e3
print gm_ms
.endc
.end
