well_junction: junction capacitance of one isolated p-well of xbody_pair
* ------------------------------------------------------------------------------------------------
* benches/xbody_pair/well_junction.sp
* One isolated p-well's junction load on its body net
* ------------------------------------------------------------------------------------------------
* Give aw and pw as measured on the layout: the isolbox would derive them from its outer box,
* right only for the kit's own ring width. w and l then set only the NWell to substrate diode.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include well_junction.param

* body at the LNA's source level, ring and nBuLay at VDD
Vbody body 0 dc 0.06 ac 1
Vwell nwell 0 {vdd}
Xwell body nwell 0 isolbox w=10u l=10u aw={well_area * 1p} pw={well_perim * 1u}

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
