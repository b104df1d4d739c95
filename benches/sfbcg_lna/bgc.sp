bgc: gain of the LNA sfbcg_lna with and without its cross-coupled back gates
* ------------------------------------------------------------------------------------------------
* benches/sfbcg_lna/bgc.sp
* Gain at 400 MHz of sfbcg_lna against sfbcg_lna_nobg
* ------------------------------------------------------------------------------------------------
* iref27 and cwell come from the config's [spice] include (prism-tile lna-params)

.param exponent   = 1.5
.param iref_scale = 1

Vdd vdd 0 {vdd}

* each variant on its own reference, inputs, loads and well loads
Bref_c vdd iref_c i = {iref27 * iref_scale} * ((temper + 273.15) / 300.15) ** {exponent}
Bref_s vdd iref_s i = {iref27 * iref_scale} * ((temper + 273.15) / 300.15) ** {exponent}
Xcross inp_c inn_c outp_c outn_c vdd 0 iref_c sfbcg_lna
Xself  inp_s inn_s outp_s outn_s vdd 0 iref_s sfbcg_lna_nobg
.nodeset v(iref_c)=0.5 v(iref_s)=0.5

* wells: MN_A's on SN_B where the bodies cross, on SN_A where each sits on its own source
Vwell_ca xcross.sn_b well_ca 0
Cwell_ca well_ca vdd {cwell}
Vwell_cb xcross.sn_a well_cb 0
Cwell_cb well_cb vdd {cwell}
Vwell_sa xself.sn_a well_sa 0
Cwell_sa well_sa vdd {cwell}
Vwell_sb xself.sn_b well_sb 0
Cwell_sb well_sb vdd {cwell}

Cload_pc outp_c 0 100f
Cload_nc outn_c 0 100f
Cload_ps outp_s 0 100f
Cload_ns outn_s 0 100f
Rdc_pc inp_c 0 10meg
Rdc_nc inn_c 0 10meg
Rdc_ps inp_s 0 10meg
Rdc_ns inn_s 0 10meg

* the same 100 ohm differential source on each
Vs_c sc inn_c dc 0 ac 1
Rs_c sc inp_c 100
Vs_s ss inn_s dc 0 ac 1
Rs_s ss inp_s 100

.control
op

* each well load's node against its body net, mV
let well_a_dv_mv = abs(v(well_ca) - v(xcross.sn_b)) * 1e3
let well_b_dv_mv = abs(v(well_cb) - v(xcross.sn_a)) * 1e3
let well_nobg_a_dv_mv = abs(v(well_sa) - v(xself.sn_a)) * 1e3
let well_nobg_b_dv_mv = abs(v(well_sb) - v(xself.sn_b)) * 1e3
print well_a_dv_mv
print well_b_dv_mv
print well_nobg_a_dv_mv
print well_nobg_b_dv_mv
let wells = vector(4)
let wells[0] = well_a_dv_mv
let wells[1] = well_b_dv_mv
let wells[2] = well_nobg_a_dv_mv
let wells[3] = well_nobg_b_dv_mv
let well_dv_mv = vecmax(wells)
print well_dv_mv

* voltage gain at 400 MHz at the input pins, dB
ac lin 1 400e6 400e6
let gain_db      = db(v(outp_c, outn_c) / v(inp_c, inn_c))
let gain_nobg_db = db(v(outp_s, outn_s) / v(inp_s, inn_s))
let gain_advantage_db = gain_db - gain_nobg_db
print gain_db
print gain_nobg_db
print gain_advantage_db
.endc

.end
