mim: capacitance and bottom-plate share of the MIM array mim_array at 400 MHz
* What is measured (the coupling capacitors of the reference paper, section IV, are MIM arrays):
*   cap_err_pct: the capacitance between the plates, from the current into the bottom plate with
*   the top plate driven and the bottom plate held at AC ground by the ammeter Vb:
*   C = |i(Vb)| / (2 pi f), against the array's nominal value cnom.
*   bottom_pct: with the bottom plate driven and the top plate held at AC ground, the source
*   feeds C + Cbot; Cbot = |i(Vb)| / (2 pi f) - C, as a share of C.
* cnom: 15 units of cap_cmim 30 x 30 um at the typical corner, from the kit's model:
*   15 x (1.5 fF/um2 x 900 um2 + 0.04 fF/um x 120 um) = 15 x 1.3548 pF = 20.322 pF.
* The top plate sits at vdd/2 DC, as a coupling capacitor on a gate or source node of the LNA
* does; the MIM is linear, so the DC level only sets where it is measured.
* Port order: TOP BOT VSS.

Vt top 0 dc {vdd/2} ac 1
Vb bot 0 dc 0 ac 0
Xdut top bot 0 mim_array

.control
* the top plate driven
ac lin 1 400e6 400e6
let c_pp = mag(i(vb)) / (2 * pi * 400e6)
* the bottom plate driven, the top plate at AC ground
alter vt acmag = 0
alter vb acmag = 1
ac lin 1 400e6 400e6
let c_bot_total = mag(ac2.vb#branch) / (2 * pi * 400e6)
let cap_pf = ac1.c_pp * 1e12
print cap_pf
let cap_err_pct = (ac1.c_pp / 20.322e-12 - 1) * 100
print cap_err_pct
let bottom_pct = (c_bot_total - ac1.c_pp) / ac1.c_pp * 100
print bottom_pct
.endc
.end
