ac: supply current, S11, gain, band edges, NF and saturation of the LNA sfbcg_lna
* ------------------------------------------------------------------------------------------------
* benches/sfbcg_lna/ac.sp
* Operating point, S-parameters, gain and noise in one run
* ------------------------------------------------------------------------------------------------
* iref27 and cwell come from the config's [spice] include (prism-tile lna-params)

* reference law: exponent 1.5 at the locked corners, 1 at the T-law corners; 1/R in the res corners
.param exponent   = 1.5
.param iref_scale = 1

Vdd vdd 0 {vdd}

* a B source, because a .param is evaluated once a run and ignores temper
Biref vdd iref i = {iref27 * iref_scale} * ((temper + 273.15) / 300.15) ** {exponent}
Xdut inp inn outp outn vdd 0 iref sfbcg_lna

* start IREF near its working point: from an off mirror an ideal source runs away
.nodeset v(iref)=0.5

* each isolated p-well's junction on its body net, which extraction leaves out: MN_A's well is
* SN_B, MN_B's is SN_A; a 0 V source ties each load's own node to the net
Vwell_a xdut.sn_b well_a 0
Cwell_a well_a vdd {cwell}
Vwell_b xdut.sn_a well_b 0
Cwell_b well_b vdd {cwell}

* the VGA's input on each output; a DC path on each input, which the couplers leave floating
Cload_p outp 0 100f
Cload_n outn 0 100f
Rdc_p   inp  0 10meg
Rdc_n   inn  0 10meg

* port 1 floats between the inputs; port 2 senses the outputs, since .sp needs two ports
Vp1 inp  inn  dc 0 ac 1 portnum 1 z0 100
Vp2 outp outn dc 0 ac 0 portnum 2 z0 1meg

.control
op

* supply current with the reference, mA: IREF is drawn from vdd
let idd_ma = -i(vdd) * 1e3
print idd_ma

* each well load's node against its body net, mV: a load on a misnamed node floats away from it
let well_a_dv_mv = abs(v(well_a) - v(xdut.sn_b)) * 1e3
let well_b_dv_mv = abs(v(well_b) - v(xdut.sn_a)) * 1e3
let wells = vector(2)
let wells[0] = well_a_dv_mv
let wells[1] = well_b_dv_mv
let well_dv_mv = vecmax(wells)
print well_a_dv_mv
print well_b_dv_mv
print well_dv_mv

* body nets, mV: a lost label leaves a load's node floating, near the supply
let well_a_body_mv = v(xdut.sn_b) * 1e3
let well_b_body_mv = v(xdut.sn_a) * 1e3
let bodies = vector(2)
let bodies[0] = well_a_body_mv
let bodies[1] = well_b_body_mv
let well_body_mv = vecmax(bodies)
print well_a_body_mv
print well_b_body_mv
print well_body_mv

* saturation, mV: VDS - VDSAT of each device that must be saturated, branch A and the mirror
let sat_mbp_mv  = (v(vdd) - v(xdut.sp_a) - abs(@n.xdut.xcore.xmbp_a.nsg13_lv_pmos[vdss])) * 1e3
let sat_mp_mv   = (v(xdut.sp_a) - v(outn) - abs(@n.xdut.xcore.xxp.xm1.nsg13_lv_pmos[vdss])) * 1e3
let sat_mn_mv   = (v(outn) - v(xdut.sn_a) - abs(@n.xdut.xcore.xxn.xm1.nsg13_lv_nmos[vdss])) * 1e3
let sat_m1_mv   = (v(iref) - abs(@n.xdut.xbias.xm1.nsg13_lv_nmos[vdss])) * 1e3
let sat_m2_mv   = (v(xdut.vbp) - abs(@n.xdut.xbias.xm2.nsg13_lv_nmos[vdss])) * 1e3
let sat_mdp_mv  = (v(vdd) - v(xdut.vbp) - abs(@n.xdut.xbias.xmdp.nsg13_lv_pmos[vdss])) * 1e3
let sat_mrep_mv = (v(vdd) - v(xdut.vbg) - abs(@n.xdut.xbias.xmrep.nsg13_lv_pmos[vdss])) * 1e3
print sat_mbp_mv
print sat_mp_mv
print sat_mn_mv
print sat_m1_mv
print sat_m2_mv
print sat_mdp_mv
print sat_mrep_mv
let sats = vector(7)
let sats[0] = sat_mbp_mv
let sats[1] = sat_mp_mv
let sats[2] = sat_mn_mv
let sats[3] = sat_m1_mv
let sats[4] = sat_m2_mv
let sats[5] = sat_mdp_mv
let sats[6] = sat_mrep_mv
let sat_least_mv = vecmin(sats)
print sat_least_mv

* worst S11 over 150 to 750 MHz, dB
sp lin 25 150e6 750e6
let s11_db = vecmax(db(s_1_1))
print s11_db

* differential gain at 400 MHz and its -3 dB edges, dB and MHz
ac dec 20 10e6 3e9
let gain = db(v(outp, outn) / v(inp, inn))
meas ac gain_db find gain at=400e6
let edge = vecmax(gain) - 3

* edges read in MHz on a scale of their own; a fault may leave an edge out of the sweep
let mhz = frequency / 1e6
setscale mhz
meas ac band_lo_mhz when gain=edge rise=1
meas ac band_hi_mhz when gain=edge fall=last

* NF at 400 MHz: the port's z0 is noiseless, so F = 1 + inoise^2 / (4 k 290 K 100 ohm)
noise v(outp, outn) vp1 lin 1 400e6 400e6
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
print nf_db
.endc

.end
