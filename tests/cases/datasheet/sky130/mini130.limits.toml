# Datasheet case on SKY130: a typical corner and the four MOS corners of the passive crossings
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
name = "ff_lv_hot"
process = "ff"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_hv_hot"
process = "ff"
vdd = 1.98
temp = 125

[[corner]]
name = "sf_lv_hot"
process = "sf"
vdd = 1.62
temp = 125

# min only
[[spec]]
name = "xbody_boost"
figure = "xbody.gm_boost_pct"
min = 5
unit = "%"

# min only, no unit
[[spec]]
name = "reuse_boost"
figure = "reuse.gm_ratio"
min = 1.5

# two-sided
[[spec]]
name = "mirror_ratio"
figure = "mirror.ratio_err_pct"
min = -2
max = 2
unit = "%"

# samples, 3 sigma
[[spec]]
name = "mirror_mc"
figure = "mirror.ratio_err_pct"
min = -5
max = 5
samples = 30
statistic = "3sigma"
unit = "%"

# two-sided, past the limit at every cap crossing
[[spec]]
name = "mim_cap"
figure = "mim.cap_err_pct"
min = -5
max = 5
unit = "%"

# stretch, max only
[[spec]]
name = "mim_bottom"
figure = "mim.bottom_pct"
max = 2
stretch = true
unit = "%"
