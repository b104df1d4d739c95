# Saturation case: the project's own row and the typical process at -40 and 125 C
[[spec]]
name = "saturation_mv"
figure = "reuse.sat_least_mv"
min = 50
unit = "mV"
about = "least VDS - VDSAT over the devices that must be saturated"

[[corner]]
name = "tt_lv_cold"
process = "tt"
vdd = 1.62
temp = -40

[[corner]]
name = "tt_lv_hot"
process = "tt"
vdd = 1.62
temp = 125
