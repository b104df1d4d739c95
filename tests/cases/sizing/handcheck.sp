handcheck: the LNA sfbcg_lna at one corner for the sizing's hand checks
* ------------------------------------------------------------------------------------------------
* tests/cases/sizing/handcheck.sp
* Operating point, input impedance, gain and NF at 400 MHz
* ------------------------------------------------------------------------------------------------
* the runner puts the kit's models, .temp, vdd and the LNA's netlist and parameters ahead of this;
* the same port, loads and wells as the LNA's ac bench

Vdd vdd 0 {vdd}
Biref vdd iref i = {iref27} * ((temper + 273.15) / 300.15) ** 1.5
Xdut inp inn outp outn vdd 0 iref sfbcg_lna
.nodeset v(iref)=0.5

Vwell_a xdut.sn_b well_a 0
Cwell_a well_a vdd {cwell}
Vwell_b xdut.sn_a well_b 0
Cwell_b well_b vdd {cwell}

Cload_p outp 0 100f
Cload_n outn 0 100f
Rdc_p   inp  0 10meg
Rdc_n   inn  0 10meg
Vp1 inp  inn  dc 0 ac 1 portnum 1 z0 100
Vp2 outp outn dc 0 ac 0 portnum 2 z0 1meg

.control
op

* branch A's devices, S and A
let ib        = abs(@n.xdut.xcore.xmbp_a.nsg13_lv_pmos[ids])
let gm_mn     = @n.xdut.xcore.xxn.xm1.nsg13_lv_nmos[gm]
let gmb_mn    = @n.xdut.xcore.xxn.xm1.nsg13_lv_nmos[gmb]
let gds_mn    = @n.xdut.xcore.xxn.xm1.nsg13_lv_nmos[gds]
let sid_mn    = @n.xdut.xcore.xxn.xm1.nsg13_lv_nmos[sid]
let gm_mp     = @n.xdut.xcore.xxp.xm1.nsg13_lv_pmos[gm]
let gmb_mp    = @n.xdut.xcore.xxp.xm1.nsg13_lv_pmos[gmb]
let gds_mp    = @n.xdut.xcore.xxp.xm1.nsg13_lv_pmos[gds]
let sid_mp    = @n.xdut.xcore.xxp.xm1.nsg13_lv_pmos[sid]
let gds_foot  = @n.xdut.xcore.xmbn_a.nsg13_lv_nmos[gds]
let sid_foot  = @n.xdut.xcore.xmbn_a.nsg13_lv_nmos[sid]
let gds_mbp   = @n.xdut.xcore.xmbp_a.nsg13_lv_pmos[gds]
print ib gm_mn gmb_mn gds_mn sid_mn gm_mp gmb_mp gds_mp sid_mp gds_foot sid_foot gds_mbp

* differential input impedance at 400 MHz, ohm
sp lin 1 400e6 400e6
let zin    = 100 * (1 + s_1_1) / (1 - s_1_1)
let re_zin = real(zin)
let im_zin = imag(zin)
print re_zin im_zin

* NF at 400 MHz against the noiseless port's 100 ohm at 290 K
noise v(outp, outn) vp1 lin 1 400e6 400e6
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
print nf_db

* differential gain at 400 MHz and its peak over the band, dB
ac lin 1 400e6 400e6
let gain_db = db(v(outp, outn) / v(inp, inn))
print gain_db
ac dec 20 10e6 3e9
let peak_db = vecmax(db(v(outp, outn) / v(inp, inn)))
print peak_db
.endc

.end
