# Datasheet case: a typical corner and two extremes, one row of each kind
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_lv_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hv_hot"
process = "ff"
vdd = 1.32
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

# both
[[spec]]
name = "mirror_ratio"
figure = "mirror.ratio_err_pct"
min = -2
max = 2
unit = "%"

# samples
[[spec]]
name = "mirror_mc"
figure = "mirror.ratio_err_pct"
min = -5
max = 5
samples = 30
statistic = "3sigma"
unit = "%"

# both
[[spec]]
name = "mim_cap"
figure = "mim.cap_err_pct"
min = -5
max = 5
unit = "%"

# max only, stretch
[[spec]]
name = "mim_bottom"
figure = "mim.bottom_pct"
max = 2
stretch = true
unit = "%"
