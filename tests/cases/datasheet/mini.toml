# Datasheet case: one cell of each primitive, four benches
include = "signoff/mini.limits.toml"

[library]
cells = ["xbody_pair", "xbody_pair_p", "reuse_stack", "cascode_mirror", "mim_array", "guard_ring"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "xbody"
deck = "benches/xbody.sp"

[[bench]]
name = "reuse"
deck = "benches/reuse.sp"

[[bench]]
name = "mirror"
deck = "benches/mirror.sp"

[[bench]]
name = "mim"
deck = "benches/mim.sp"
