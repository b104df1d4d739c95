# Datasheet case on SKY130: one cell of each primitive and a size of three, four benches
include = "signoff/mini130.limits.toml"

[library]
cells = ["xbody_pair", "xbody_pair_p", "reuse_stack", "reuse_stack_rfl4p5", "cascode_mirror", "cascode_mirror_k2",
         "mim_array", "mim_array_rows2_cols2_unit1", "guard_ring"]
layout = "build/sky130/gds/{cell}.gds"
schematic = "build/sky130/netlist/{cell}.spice"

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
