mrep: MREP of 1 um fingers into RVBG, against MP's fingers at its current density
* ------------------------------------------------------------------------------------------------
* benches/sizing/mrep.sp
* MREP's narrow fingers against the table's
* ------------------------------------------------------------------------------------------------
* the driver puts the kit's models, .temp, .param vdd, rvbg_l (um) and ng_rep ahead of this

* VBG: MREP, ng_rep fingers of 1/0.13 um, from VDD over RVBG (rppd 0.5 um wide) to VSS
Vdd  vdd 0 {vdd}
Xrep vbg vbg vdd vdd sg13_lv_pmos w={ng_rep * 1u} l=0.13u ng={ng_rep}
Vrv  vbg rv 0
Xrv  rv  0  0 rppd w=0.5u l={rvbg_l * 1u}

* MP's fingers as the table holds them (6.25 um), a diode fed at MREP's current density
Xwide wide wide 0 0 sg13_lv_pmos w=100u l=0.13u ng=16
Iwide wide 0 1u
.csparam fingers = {ng_rep}

.control
op
let vbg      = v(vbg)
let irep     = i(vrv)
let vsg_rep  = v(vdd) - v(vbg)
let vdss_rep = abs(@n.xrep.nsg13_lv_pmos[vdss])
* A per um of width, MREP's fingers 1 um wide
let density  = irep / fingers
let i_wide   = density * 100
print vbg irep vsg_rep vdss_rep density
alter iwide dc = $&i_wide
op
let vsg_wide  = -v(wide)
let vdss_wide = abs(@n.xwide.nsg13_lv_pmos[vdss])
print vsg_wide vdss_wide
.endc
.end
