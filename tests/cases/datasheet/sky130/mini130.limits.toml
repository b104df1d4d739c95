# Datasheet case on SKY130: a typical corner and two extremes, rows of drawn and undrawn primitives
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_lv_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hv_hot"
process = "ff"
vdd = 1.98
temp = 125

# min only, measured
[[spec]]
name = "xbody_boost"
figure = "xbody.gm_boost_pct"
min = 5
unit = "%"

# open: its primitive is not drawn
[[spec]]
name = "reuse_boost"
figure = "reuse.gm_ratio"
min = 1.5

# open: its primitive is not drawn
[[spec]]
name = "mim_cap"
figure = "mim.cap_err_pct"
min = -5
max = 5
unit = "%"

# stretch, not measured
[[spec]]
name = "mim_bottom"
figure = "mim.bottom_pct"
max = 2
stretch = true
unit = "%"
