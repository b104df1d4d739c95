mim: capacitance and bottom-plate share of the MIM array mim_array at 400 MHz, one deck for both kits
* ------------------------------------------------------------------------------------------------
* benches/mim_array/mim.sp
* Plate-to-plate and bottom-plate capacitance at 400 MHz
* ------------------------------------------------------------------------------------------------
* the nominal {mim_cnom} comes from the config's [spice] include, one file a kit

* top plate at vdd/2, as on a gate or source node of the LNA; bottom plate on the ammeter Vb
Vt top 0 dc {vdd/2} ac 1
Vb bot 0 dc 0 ac 0
Xdut top bot 0 mim_array

* the array's nominal capacitance for .control
.csparam c_nom = {mim_cnom}

.control
* top plate driven: C = |i(Vb)| / (2 pi f)
ac lin 1 400e6 400e6
let c_pp = mag(i(vb)) / (2 * pi * 400e6)

* bottom plate driven, top plate at AC ground: the source feeds C + Cbot
alter vt acmag = 0
alter vb acmag = 1
ac lin 1 400e6 400e6
let c_bot_total = mag(ac2.vb#branch) / (2 * pi * 400e6)

let cap_pf = ac1.c_pp * 1e12
print cap_pf
let cap_err_pct = (ac1.c_pp / c_nom - 1) * 100
print cap_err_pct
let bottom_pct = (c_bot_total - ac1.c_pp) / ac1.c_pp * 100
print bottom_pct
.endc
.end
