iip3: two-tone input intercept of the LNA sfbcg_lna at 400 MHz
* ------------------------------------------------------------------------------------------------
* benches/sfbcg_lna/iip3.sp
* Two tones, 10 MHz apart, DFT of one common period
* ------------------------------------------------------------------------------------------------
* iref27 and cwell come from the config's [spice] include (prism-tile lna-params)

.param exponent   = 1.5
.param iref_scale = 1

* tones at 395 and 405 MHz, IM3 at 385 and 415 MHz: all multiples of 5 MHz, one period 200 ns
.param f1    = 395e6
.param f2    = 405e6
.param pin   = -35
.param rs    = 100
.param vpeak = {sqrt(8 * rs * 1e-3 * 10 ** (pin / 10))}

Vdd vdd 0 {vdd}
Biref vdd iref i = {iref27 * iref_scale} * ((temper + 273.15) / 300.15) ** {exponent}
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

* the 100 ohm differential source: two tones of equal available power in series
Vt1 s1  inn sin(0 {vpeak} {f1})
Vt2 s2  s1  sin(0 {vpeak} {f2})
Rs  s2  inp {rs}

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
op
let idd_ma = -i(vdd) * 1e3
print idd_ma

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

* 40 ns to settle, then one 200 ns period of both tones
tran 20p 240n 40n 20p
linearize v(outp) v(outn) v(s1) v(inn)

* drop the last of the 10001 samples, which repeats the first one period on
let out = v(outp)[0,9999] - v(outn)[0,9999]
let src = v(s1)[0,9999] - v(inn)[0,9999]
let t   = time[0,9999]

* amplitude at each frequency: a DFT over the whole common period
let a1  = 2 * sqrt(mean(out * cos(2 * pi * 395e6 * t)) ^ 2 + mean(out * sin(2 * pi * 395e6 * t)) ^ 2)
let a2  = 2 * sqrt(mean(out * cos(2 * pi * 405e6 * t)) ^ 2 + mean(out * sin(2 * pi * 405e6 * t)) ^ 2)
let a3l = 2 * sqrt(mean(out * cos(2 * pi * 385e6 * t)) ^ 2 + mean(out * sin(2 * pi * 385e6 * t)) ^ 2)
let a3h = 2 * sqrt(mean(out * cos(2 * pi * 415e6 * t)) ^ 2 + mean(out * sin(2 * pi * 415e6 * t)) ^ 2)

let as1 = 2 * sqrt(mean(src * cos(2 * pi * 395e6 * t)) ^ 2 + mean(src * sin(2 * pi * 395e6 * t)) ^ 2)

* power available a tone from the 100 ohm source, dBm, and the worse IM3 product
let pin_dbm = 10 * log10(as1 ^ 2 / (8 * 100) / 1e-3)
let a3 = a3l
if a3h gt a3l
  let a3 = a3h
end
let im3_dbc  = db(a3 / ((a1 + a2) / 2))
let iip3_dbm = pin_dbm - im3_dbc / 2
print pin_dbm
print im3_dbc
print iip3_dbm
.endc

.end
