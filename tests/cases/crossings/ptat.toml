# A PTAT core configuration for the crossing study's tests, with the study's four benches and one it leaves out.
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

[spice]
options = "reltol=1e-4"
