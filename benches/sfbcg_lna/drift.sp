drift: supply current of the LNA sfbcg_lna over -40 to 125 C
* ------------------------------------------------------------------------------------------------
* benches/sfbcg_lna/drift.sp
* Operating point swept in temperature, reference law included
* ------------------------------------------------------------------------------------------------
* iref27 and cwell come from the config's [spice] include (prism-tile lna-params); under the
* bench's law every current is a multiple of IREF, so the drift measures that law

.param exponent   = 1.5
.param iref_scale = 1

Vdd vdd 0 {vdd}
Biref vdd iref i = {iref27 * iref_scale} * ((temper + 273.15) / 300.15) ** {exponent}
Xdut inp inn outp outn vdd 0 iref sfbcg_lna
.nodeset v(iref)=0.5

Vwell_a xdut.sn_b well_a 0
Cwell_a well_a vdd {cwell}
Vwell_b xdut.sn_a well_b 0
Cwell_b well_b vdd {cwell}

Rdc_p inp 0 10meg
Rdc_n inn 0 10meg

.control
op

* each well load's node against its body net, mV
let well_a_dv_mv = abs(v(well_a) - v(xdut.sn_b)) * 1e3
let well_b_dv_mv = abs(v(well_b) - v(xdut.sn_a)) * 1e3
let wells = vector(2)
let wells[0] = well_a_dv_mv
let wells[1] = well_b_dv_mv
let well_dv_mv = vecmax(wells)
print well_a_dv_mv
print well_b_dv_mv
print well_dv_mv

* supply current, mA, at -40 to 125 C in 1 C steps
dc temp -40 125 1
let idd = -i(vdd) * 1e3
meas dc idd_cold_ma find idd at=-40
meas dc idd_27_ma   find idd at=27
meas dc idd_hot_ma  find idd at=125
let idd_drift_pct = (vecmax(idd) - vecmin(idd)) / idd_27_ma * 100
print idd_drift_pct
.endc

.end
