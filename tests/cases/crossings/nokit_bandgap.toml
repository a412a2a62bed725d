# A configuration of a block that has no crossing study, otherwise the PTAT core of the crossing tests.
include = "signoff/ptat.limits.toml"

[[cell]]
name = "ptat"
layout = "build/gds/ptat.gds"
schematic = "views/ptat.spice"

[[bench]]
name = "dc"
deck = "build/benches/ptat_dc.spice"

[[bench]]
name = "tempco"
deck = "build/benches/ptat_tempco.spice"

[[bench]]
name = "line"
deck = "build/benches/ptat_line.spice"

[[bench]]
name = "startup"
deck = "build/benches/ptat_startup.spice"

[[bench]]
name = "noise"
deck = "build/benches/ptat_noise.spice"
