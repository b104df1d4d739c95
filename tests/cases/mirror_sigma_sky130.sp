mirror sigma: ratio error of independent copies of the cascode_mirror bench on SKY130, tt, 1.8 V, 27 C
* ------------------------------------------------------------------------------------------------
* tests/cases/mirror_sigma_sky130.sp
* Many mirror benches in one mismatch run
* ------------------------------------------------------------------------------------------------
* the run folder holds lna_bias.param, cell.spice (the mirror under test), mbp.spice (Mbp as the
* kit writes it) and copies.spice (the seed, the count, one line a copy and each copy's nodeset);
* $PDK_ROOT stands for the kits' folder

* mismatch only, drawn per device instance
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

* the continuous models of signoff's sample runs: under a second to load, sky130.lib.spice 14 s
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
.include lna_bias.param
.include cell.spice
.include mbp.spice

* one copy of the mirror bench: IREF into the mirror, Mbp's drain at half the supply
.subckt copy vdd
Iref vdd iref {iref}
Xdut iref vbp vbg vdd 0 cascode_mirror
Xt t vbp vdd vdd mbp
Vt t 0 {vdd/2}
.ends

Vdd vdd 0 {vdd}
.include copies.spice

* IREF and N for .control
.csparam iref_a = {iref}
.csparam ratio_n = {mirror_n}

.control
op
* each copy's Mbp current against N x IREF, %
let index = 0
while index < copies
  set name = "$&index"
  let ratio = (v.xc{$name}.vt#branch / iref_a / ratio_n - 1) * 100
  echo "ratio_err_pct_{$name} = $&ratio"
  let index = index + 1
end
.endc
.end
