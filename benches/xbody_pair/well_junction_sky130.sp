well_junction_sky130: junction capacitance of one isolated p-well of xbody_pair on SKY130
* ------------------------------------------------------------------------------------------------
* benches/xbody_pair/well_junction_sky130.sp
* One isolated p-well's junction load on SKY130
* ------------------------------------------------------------------------------------------------
* Give area in um2 and pj in um: the card's cj and cjsw carry the factors 1e-12 and 1e-6.
* The card is pw2dn, p-well to deep n-well; pw2nd is n+ diffusion in a p-well.

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include well_junction.param

* body on its source at ground as in the xbody bench, ring and dnwell at VDD
Vbody body 0 dc 0 ac 1
Vwell nwell 0 {vdd}
Dwell body nwell sky130_fd_pr__model__parasitic__diode_pw2dn area={well_area} pj={well_perim}

.control
op
* body bias, V
let well_body_v = v(body)
print well_body_v
* reverse bias of the junction, V
let well_vr = v(nwell) - v(body)
print well_vr
* junction capacitance from the body's AC current, fF: C = CJ A / (1 + VR/VJ)^MJ + CJSW P / (1 + VR/PHP)^MJSW
ac lin 1 400e6 400e6
let well_cap_ff = -imag(i(vbody)) / (2 * pi * 400e6) * 1e15
print well_cap_ff
.endc
.end
