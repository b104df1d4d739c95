# Datasheet case on SKY130: the two drawn primitives, one bench
include = "signoff/mini130.limits.toml"

[library]
cells = ["xbody_pair", "xbody_pair_p", "guard_ring"]
layout = "build/sky130/gds/{cell}.gds"
schematic = "build/sky130/netlist/{cell}.spice"

[[bench]]
name = "xbody"
deck = "benches/xbody.sp"
